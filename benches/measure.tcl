package require math::fourier

namespace eval measure {
    variable newton_limit 50
}

# Numbers

# Multiplying by zero turns Inf into NaN, which Tcl refuses in arithmetic
# as it refuses text, so one expression checks for a finite number.
proc measure::number {text} {
    if {[catch {expr {$text * 0.0 + $text}} value]} {
        return ""
    }
    return $value
}

proc measure::scalar {caller name text} {
    set value [number $text]
    if {$value eq ""} {
        error "$caller: $name is not a number: $text"
    }
    return $value
}

# One pass, then the item at fault
proc measure::doubles {caller name values} {
    if {[catch {llength $values}]} {
        error "$caller: $name is not a list"
    }
    if {![catch {lmap text $values {expr {$text * 0.0 + $text}}} result]} {
        return $result
    }
    set index 0
    foreach text $values {
        if {[number $text] eq ""} {
            error "$caller: $name item $index is not a number: $text"
        }
        incr index
    }
}

# Two lists of equal length, xs never falling
proc measure::series {caller xs ys} {
    set xs [doubles $caller xs $xs]
    set ys [doubles $caller ys $ys]
    if {[llength $xs] != [llength $ys]} {
        error "$caller: xs holds [llength $xs] values and ys holds [llength $ys]"
    }
    if {[llength $xs] == 0} {
        error "$caller: xs and ys are empty"
    }

    set previous [lindex $xs 0]
    set index 0
    foreach x $xs {
        if {$x < $previous} {
            error "$caller: xs falls at item $index, from $previous to $x"
        }
        set previous $x
        incr index
    }
    return [list $xs $ys]
}

proc measure::window {caller xs from to} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$from > $to} {
        error "$caller: the window from $from to $to is empty"
    }
    if {$from < $first || $to > $last} {
        error "$caller: the window from $from to $to reaches outside the data, $first to $last"
    }
}

# Where xs repeats a value at a step, the value after the step is returned.
proc measure::interpolate {caller xs ys x} {
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "$caller: $x lies outside the data, $first to $last"
    }

    # Last point at or before x
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }

    set x0 [lindex $xs $low]
    set y0 [lindex $ys $low]
    if {$x0 == $x} {
        return $y0
    }
    set x1 [lindex $xs $low+1]
    set y1 [lindex $ys $low+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Waveforms

# Columns of a wrdata file
proc measure::read_columns {path {names {}}} {
    set caller measure::read_columns
    if {![file exists $path]} {
        error "$caller: no data file at $path"
    }
    if {![file isfile $path]} {
        error "$caller: $path is not a file"
    }
    if {[catch {open $path r} channel]} {
        error "$caller: can't read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        error "$caller: $path is empty"
    }

    # Header
    set columns [regexp -all -inline {\S+} [lindex $lines 0]]
    set scale [lindex $columns 0]
    if {$scale ni {time frequency}} {
        error "$caller: $path line 1 starts with \"$scale\", not time or frequency, so it is no header from wrdata with wr_vecnames"
    }
    # A complex vector, as from an ac analysis, is written as two columns
    # under one name. Refuse it here rather than return one half of it.
    set seen {}
    foreach column $columns {
        if {$column in $seen} {
            error "$caller: $path names $column twice in its header"
        }
        lappend seen $column
    }
    foreach name $names {
        if {$name ni $columns} {
            error "$caller: $path has no column $name, its header gives $columns"
        }
    }

    # Rows
    # Read the fields with scan, which takes decimal notation only, because
    # Tcl takes 010 as octal and 0x10, Inf and NaN as numbers. A line with
    # other characters or a three-digit exponent is checked field by field.
    set width [llength $columns]
    set format [string repeat " %e" $width]
    set decimal {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set rows {}
    set number 1
    set previous ""
    foreach line [lrange $lines 1 end] {
        incr number
        set plain [expr {![regexp {[^-+.0-9eE \t\r]|[eE][-+]?[0-9]{3}} $line]}]
        if {$plain} {
            set fields $line
        } else {
            set fields [regexp -all -inline {\S+} $line]
        }
        if {[llength $fields] != $width} {
            error "$caller: $path line $number holds [llength $fields] fields where the header names $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]
                    || (!$plain && (![regexp $decimal $field] || abs([scan $field %e]) > 1.7976931348623157e308))} {
                error "$caller: $path line $number holds a field that is not a number: $field"
            }
        }
        set row [scan [join $fields] $format]

        set start [lindex $row 0]
        if {$previous ne "" && $start < $previous} {
            error "$caller: $path line $number: $scale falls from $previous to $start"
        }
        set previous $start
        lappend rows $row
    }
    set table {}
    for {set index 0} {$index < $width} {incr index} {
        lappend table [lmap row $rows {lindex $row $index}]
    }

    set rows [expr {[llength $lines] - 1}]
    if {$rows == 0} {
        error "$caller: $path holds a header and no data"
    }
    if {$rows < 2} {
        error "$caller: $path holds one row of data, at least two are needed"
    }

    if {[llength $names] == 0} {
        set names $columns
    }
    set result [dict create $scale [lindex $table 0]]
    foreach name $names {
        dict set result $name [lindex $table [lsearch -exact $columns $name]]
    }
    return $result
}

proc measure::at {xs ys x} {
    lassign [series measure::at $xs $ys] xs ys
    set x [scalar measure::at x $x]
    return [interpolate measure::at $xs $ys $x]
}

# A passage counts once the waveform is strictly past the level, having been
# strictly before it. Points on the level in between place the crossing at
# the first of them, and a level only touched gives none.
proc measure::crossing {xs ys level sense from to} {
    set caller measure::crossing
    lassign [series $caller $xs $ys] xs ys
    set level [scalar $caller level $level]
    set from [scalar $caller from $from]
    set to [scalar $caller to $to]
    switch -- $sense {
        rise {set sign 1.0}
        fall {set sign -1.0}
        default {
            error "$caller: sense must be rise or fall, not \"$sense\""
        }
    }
    window $caller $xs $from $to

    set before ""
    set index 0
    foreach x $xs y $ys {
        set side [expr {$sign * ($y - $level)}]
        if {$side < 0} {
            set before $index
        } elseif {$side > 0 && $before ne ""} {
            set x0 [lindex $xs $before]
            set y0 [lindex $ys $before]
            set x1 [lindex $xs $before+1]
            set y1 [lindex $ys $before+1]
            set crossing [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
            if {$crossing > $to} {
                return ""
            }
            if {$crossing >= $from} {
                return $crossing
            }
            set before ""
        }
        incr index
    }
    return ""
}

proc measure::extremes {xs ys from to} {
    set caller measure::extremes
    lassign [series $caller $xs $ys] xs ys
    set from [scalar $caller from $from]
    set to [scalar $caller to $to]
    window $caller $xs $from $to

    set values [list [interpolate $caller $xs $ys $from] [interpolate $caller $xs $ys $to]]
    foreach x $xs y $ys {
        if {$x > $from && $x < $to} {
            lappend values $y
        }
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc measure::greatest {values} {
    set values [doubles measure::greatest values $values]
    if {[llength $values] == 0} {
        error "measure::greatest: the list is empty"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc measure::least {values} {
    set values [doubles measure::least values $values]
    if {[llength $values] == 0} {
        error "measure::least: the list is empty"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Decisions

proc measure::groups {caller offsets decisions} {
    set offsets [doubles $caller offsets $offsets]
    if {[catch {llength $decisions}]} {
        error "$caller: decisions is not a list"
    }
    if {[llength $offsets] != [llength $decisions]} {
        error "$caller: offsets holds [llength $offsets] values and decisions holds [llength $decisions]"
    }
    if {[llength $offsets] == 0} {
        error "$caller: offsets and decisions are empty"
    }

    # Adding zero turns -0.0 into 0.0, so that both fall in one group.
    set counts [dict create]
    set ones [dict create]
    set index 0
    foreach offset $offsets decision $decisions {
        if {$decision ne "0" && $decision ne "1"} {
            error "$caller: decisions item $index is not 0 or 1: $decision"
        }
        set key [expr {$offset + 0.0}]
        dict incr counts $key
        dict incr ones $key $decision
        incr index
    }

    set result {}
    foreach key [lsort -real [dict keys $counts]] {
        lappend result [list $key [dict get $counts $key] [dict get $ones $key]]
    }
    return $result
}

proc measure::shares {offsets decisions} {
    return [groups measure::shares $offsets $decisions]
}

# Normal distribution

# Mills ratio by continued fraction
proc measure::mills {magnitude} {
    set fraction $magnitude
    for {set term 30} {$term >= 1} {incr term -1} {
        set fraction [expr {$magnitude + $term / $fraction}]
    }
    return $fraction
}

# Log of the normal CDF at z and the ratio of density to CDF there. Below
# -5 both come from the Mills ratio, so that the far tail keeps its
# precision where the CDF itself would underflow.
proc measure::normal_tail {z} {
    set z [expr {double($z)}]
    set magnitude [expr {abs($z)}]
    if {$z < -5.0} {
        set fraction [mills $magnitude]
        set log [expr {-0.5 * $z * $z - 0.918938533204672742 - log($fraction)}]
        return [list $log $fraction]
    }

    set density [expr {exp(-0.5 * $z * $z) * 0.398942280401432678}]
    if {$magnitude > 5.0} {
        set tail [expr {$density / [mills $magnitude]}]
    } else {
        # Hart's rational approximation
        set upper 3.52624965998911e-02
        foreach coefficient {0.700383064443688 6.37396220353165 33.912866078383
                112.079291497871 221.213596169931 220.206867912376} {
            set upper [expr {$upper * $magnitude + $coefficient}]
        }
        set lower 8.83883476483184e-02
        foreach coefficient {1.75566716318264 16.064177579207 86.7807322029461
                296.564248779674 637.333633378831 793.826512519948 440.413735824752} {
            set lower [expr {$lower * $magnitude + $coefficient}]
        }
        set tail [expr {exp(-0.5 * $z * $z) * $upper / $lower}]
    }
    set cumulative [expr {$z < 0.0 ? $tail : 1.0 - $tail}]
    return [list [expr {log($cumulative)}] [expr {$density / $cumulative}]]
}

# Probit log-likelihood
proc measure::probit_likelihood {groups a b} {
    set sum 0.0
    foreach group $groups {
        lassign $group u count ones
        set z [expr {$a + $b * $u}]
        set sum [expr {$sum + $ones * [lindex [normal_tail $z] 0]
                + ($count - $ones) * [lindex [normal_tail [expr {-$z}]] 0]}]
    }
    return $sum
}

# Probit fit by maximum likelihood
proc measure::probit_fit {offsets decisions} {
    variable newton_limit
    set caller measure::probit_fit
    set groups [groups $caller $offsets $decisions]

    # Data that decide sigma
    if {[llength $groups] < 3} {
        error "$caller: the decisions lie at [llength $groups] distinct offsets, at least 3 are needed"
    }
    set total 0
    set ones 0
    set lowest_zero ""
    set highest_zero ""
    set lowest_one ""
    set highest_one ""
    foreach group $groups {
        lassign $group offset count share
        incr total $count
        incr ones $share
        if {$share < $count} {
            if {$lowest_zero eq ""} {
                set lowest_zero $offset
            }
            set highest_zero $offset
        }
        if {$share > 0} {
            if {$lowest_one eq ""} {
                set lowest_one $offset
            }
            set highest_one $offset
        }
    }
    if {$ones == 0 || $ones == $total} {
        error "$caller: all $total decisions are [expr {$ones ? 1 : 0}], so there is no transition"
    }
    if {$highest_zero <= $lowest_one} {
        error "$caller: the decisions are separable, every 0 lies at or below $highest_zero and every 1 at or above $lowest_one, so sigma is not resolved"
    }
    if {$highest_one <= $lowest_zero} {
        error "$caller: the decisions fall with offset, every 1 lies at or below $highest_one and every 0 at or above $lowest_zero"
    }

    # Scaled offsets
    set mean 0.0
    foreach group $groups {
        set mean [expr {$mean + [lindex $group 0]}]
    }
    set mean [expr {$mean / [llength $groups]}]
    set spread 0.0
    foreach group $groups {
        set spread [expr {$spread + ([lindex $group 0] - $mean) ** 2}]
    }
    set spread [expr {sqrt($spread / [llength $groups])}]
    set scaled {}
    foreach group $groups {
        lassign $group offset count share
        lappend scaled [list [expr {($offset - $mean) / $spread}] $count $share]
    }

    # Newton steps with step halving
    set a 0.0
    set b 1.0
    set likelihood [probit_likelihood $scaled $a $b]
    set converged 0
    for {set step 0} {$step < $newton_limit} {incr step} {
        set ga 0.0
        set gb 0.0
        set haa 0.0
        set hab 0.0
        set hbb 0.0
        foreach group $scaled {
            lassign $group u count share
            set z [expr {$a + $b * $u}]
            set rise [lindex [normal_tail $z] 1]
            set fall [lindex [normal_tail [expr {-$z}]] 1]
            set slope [expr {$share * $rise - ($count - $share) * $fall}]
            set curve [expr {-$share * $rise * ($z + $rise) - ($count - $share) * $fall * ($fall - $z)}]
            set ga [expr {$ga + $slope}]
            set gb [expr {$gb + $slope * $u}]
            set haa [expr {$haa + $curve}]
            set hab [expr {$hab + $curve * $u}]
            set hbb [expr {$hbb + $curve * $u * $u}]
        }
        set determinant [expr {$haa * $hbb - $hab * $hab}]
        if {$determinant <= 0.0} {
            error "$caller: the fit stalls on a flat likelihood at Newton step $step"
        }
        set da [expr {-($hbb * $ga - $hab * $gb) / $determinant}]
        set db [expr {-($haa * $gb - $hab * $ga) / $determinant}]

        for {set halving 0} {$halving < 40} {incr halving} {
            set trial_a [expr {$a + $da}]
            set trial_b [expr {$b + $db}]
            set trial_likelihood [probit_likelihood $scaled $trial_a $trial_b]
            if {$trial_likelihood >= $likelihood - 1e-12 * abs($likelihood)} {
                break
            }
            set da [expr {$da / 2.0}]
            set db [expr {$db / 2.0}]
        }
        set a $trial_a
        set b $trial_b
        set likelihood $trial_likelihood
        if {abs($da) < 1e-10 && abs($db) < 1e-10} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "$caller: the fit did not converge in $newton_limit Newton steps"
    }
    if {$b <= 0.0} {
        error "$caller: the fitted transition does not rise with offset"
    }

    # Sweep that resolves the transition
    set sigma [expr {$spread / $b}]
    set centre [expr {$mean - $a * $sigma}]
    set lowest [lindex $groups 0 0]
    set highest [lindex $groups end 0]
    if {$centre < $lowest || $centre > $highest} {
        error "$caller: the fitted centre $centre lies outside the offsets tested, $lowest to $highest"
    }
    if {$sigma > $highest - $lowest} {
        error "$caller: the fitted sigma $sigma is wider than the offsets tested, $lowest to $highest"
    }
    return [dict create centre $centre sigma $sigma decisions $total]
}

# Spectra

# One-sided Welch estimate
proc measure::psd {samples step segment} {
    set caller measure::psd
    set samples [doubles $caller samples $samples]
    set step [scalar $caller step $step]
    if {$step <= 0.0} {
        error "$caller: step must be above zero, not $step"
    }
    if {![string is integer -strict $segment] || $segment < 2 || ($segment & ($segment - 1)) != 0} {
        error "$caller: segment must be a power of two of 2 or more, not $segment"
    }
    set count [llength $samples]
    if {$count < $segment} {
        error "$caller: $count samples are fewer than one segment of $segment"
    }

    # Window
    set pi [expr {acos(-1.0)}]
    set window {}
    set power 0.0
    for {set n 0} {$n < $segment} {incr n} {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $n / $segment)}]
        lappend window $weight
        set power [expr {$power + $weight * $weight}]
    }

    # Segments
    set half [expr {$segment / 2}]
    set sums [lrepeat [expr {$half + 1}] 0.0]
    set segments 0
    for {set start 0} {$start + $segment <= $count} {incr start $half} {
        set chunk [lrange $samples $start [expr {$start + $segment - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$chunk] / $segment}]
        set weighted [lmap value $chunk weight $window {expr {($value - $mean) * $weight}}]
        set transform [math::fourier::dft $weighted]
        for {set k 1} {$k <= $half} {incr k} {
            lassign [lindex $transform $k] real imaginary
            lset sums $k [expr {[lindex $sums $k] + $real * $real + $imaginary * $imaginary}]
        }
        incr segments
    }

    # Bin frequencies are rounded to 12 digits, so that a band edge given as
    # a round number falls on its bin rather than a hair beside it.
    set scale [expr {2.0 * $step / ($power * $segments)}]
    set spectrum {}
    for {set k 1} {$k <= $half} {incr k} {
        set frequency [format %.12g [expr {double($k) / $segment / $step}]]
        set density [expr {[lindex $sums $k] * $scale}]
        # Nyquist bin, which has no mirror image
        if {$k == $half} {
            set density [expr {$density / 2.0}]
        }
        lappend spectrum [list [expr {double($frequency)}] $density]
    }
    return $spectrum
}

proc measure::band_mean {spectrum low high} {
    set caller measure::band_mean
    set low [scalar $caller low $low]
    set high [scalar $caller high $high]
    if {[catch {llength $spectrum}] || [llength $spectrum] == 0} {
        error "$caller: the spectrum is empty or not a list"
    }

    set sum 0.0
    set bins 0
    set index 0
    foreach bin $spectrum {
        if {[catch {llength $bin} length] || $length != 2
                || [set frequency [number [lindex $bin 0]]] eq ""
                || [set density [number [lindex $bin 1]]] eq ""} {
            error "$caller: spectrum item $index is not a pair of numbers: $bin"
        }
        if {$frequency >= $low && $frequency < $high} {
            set sum [expr {$sum + $density}]
            incr bins
        }
        incr index
    }
    if {$bins == 0} {
        error "$caller: no bin lies in the band from $low to $high Hz"
    }
    return [expr {$sum / $bins}]
}

# Interpolation on a log grid
proc measure::loglog {xs ys x} {
    set caller measure::loglog
    lassign [series $caller $xs $ys] xs ys
    set x [scalar $caller x $x]
    foreach name {xs ys} {
        set index 0
        foreach value [set $name] {
            if {$value <= 0.0} {
                error "$caller: $name item $index is not above zero: $value"
            }
            incr index
        }
    }
    if {$x <= 0.0} {
        error "$caller: x is not above zero: $x"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$caller: $x lies outside the data, [lindex $xs 0] to [lindex $xs end]"
    }

    set logs_x [lmap value $xs {expr {log($value)}}]
    set logs_y [lmap value $ys {expr {log($value)}}]
    return [expr {exp([interpolate $caller $logs_x $logs_y [expr {log($x)}]])}]
}

# Output

proc measure::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Runs command when script is the one that tclsh was started with, so that
# a test can source the script for its procedures. An error becomes a
# message and exit status 1, which signoff takes as a failed run.
proc measure::run_script {script command} {
    global argv0
    if {![info exists argv0] || [file normalize $argv0] ne [file normalize $script]} {
        return
    }
    if {[catch {uplevel #0 $command} message]} {
        puts stderr $message
        exit 1
    }
}
