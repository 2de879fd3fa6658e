source [file join [file dirname [info script]] decision.tcl]

namespace eval noise {
    # Inner nets and the pair's noise contributions, for the comparator
    # carved out of the netlist and for the whole block. The extracted
    # netlist is flat and names its nets and devices differently, so the
    # layout's names go here.
    variable layouts {
        carved {dp xcmp.dp dn xcmp.dn tail xcmp.tail top_p topp top_n topn
            device_p onoise_n.xcmp.xinp.nsg13_hv_nmos device_n onoise_n.xcmp.xinn.nsg13_hv_nmos}
        block {dp xdut.xcmp.dp dn xdut.xcmp.dn tail xdut.xcmp.tail top_p xdut.vtop_p top_n xdut.vtop_n
            device_p onoise_n.xdut.xcmp.xinp.nsg13_hv_nmos device_n onoise_n.xdut.xcmp.xinn.nsg13_hv_nmos}
    }
    variable nets {}
    variable devices {}

    # Noise sources. Samples every 5 ns with lines up to 25 MHz keep the
    # interpolation's images far from the band, and a window of 140 ns
    # loses about 3% of its sigma to the lines left out above 25 MHz.
    variable step 5e-9
    variable band 25e6

    # S-curve, with steps of at most 10 ns. Every decision takes a new
    # offset, in multiples of the predicted sigma, in an order shuffled with
    # the run's seed. Decisions 300 ns apart share most of the pair's
    # flicker noise, so a block of decisions at one offset acts like one
    # draw of a slow offset.
    variable offsets {-1.5 -1 -0.5 0.5 1 1.5}
    variable repeats 34
    variable longest 10e-9

    # The S-curve clocks the comparator faster than a conversion does. Only
    # the integration of about 140 ns sets the noise, and with 200 ns to
    # decide and 100 ns to reset the run takes half as long.
    variable evaluate 200e-9
    variable cycle 300e-9
    variable first_rise 100e-9

    # Plate levels. While CMPCLK is low, a conductance pulls each plate to
    # its next level and then ramps to zero in 3 ns, which leaves no charge
    # behind. The whole block's plates hold this far under VCM once its
    # switches open, 5 ns before the decision bench's decisions.
    variable conductance 1e-2
    variable held_drop {tt 1.54e-3 ss 1.42e-3 ff 1.72e-3}

    # Source check, bands of the sources' own spectrum
    variable check_bands {{2e5 1e6} {1e6 5e6} {5e6 1e7} {1e7 2.5e7}}

    # .noise grid
    variable noise_grid {dec 20 1k 100meg}
}

# Raw file

# An ASCII raw file of one plot, as ngspice's write gives it. Names may repeat
# (the OSDI models list flicker twice), so the columns stay a list.
proc noise::read_raw {path} {
    if {![file readable $path]} {
        error "noise: no raw file at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set count ""
    set points ""
    set start ""
    set number 0
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
        } elseif {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
        } elseif {$line eq "Variables:"} {
            set start $number
        }
        incr number
    }
    if {$count eq "" || $points eq "" || $start eq ""} {
        error "noise: $path is not an ASCII raw file"
    }
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines [expr {$start + 1 + $index}]]
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> position name] || $position != $index} {
            error "noise: $path, variable $index can't be read: $line"
        }
        lappend names $name
    }
    set values [lsearch -exact $lines Values:]
    if {$values < 0} {
        error "noise: $path has no values"
    }
    set fields {}
    foreach line [lrange $lines [expr {$values + 1}] end] {
        foreach field $line {
            lappend fields $field
        }
    }
    if {[llength $fields] != $points * ($count + 1)} {
        error "noise: $path holds [llength $fields] fields for $points points of $count variables"
    }
    set rows {}
    foreach field $fields {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
            error "noise: $path holds a value that is not a number: $field"
        }
    }
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * ($count + 1)}]
        if {[lindex $fields $base] != $point} {
            error "noise: $path, point $point is out of order"
        }
        lappend rows [lrange $fields [expr {$base + 1}] [expr {$base + $count}]]
    }
    return [dict create names $names rows $rows]
}

proc noise::column {raw name} {
    set positions [lsearch -all -exact [dict get $raw names] $name]
    if {[llength $positions] != 1} {
        error "noise: the raw file has [llength $positions] columns named $name"
    }
    set column {}
    foreach row [dict get $raw rows] {
        lappend column [lindex $row $positions]
    }
    return $column
}

# Sources

# Densities at ascending frequencies, interpolated on the log-log .noise grid
# in one pass
proc noise::densities_at {frequencies densities targets} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise: a spectrum needs two points or more, with a density for each frequency"
    }
    set previous ""
    foreach frequency $frequencies density $densities {
        foreach {name value} [list frequency $frequency density $density] {
            if {[measure::number $value] eq "" || $value <= 0} {
                error "noise: a $name of $value can't be interpolated"
            }
        }
        if {$previous ne "" && $frequency <= $previous} {
            error "noise: the spectrum's frequencies do not rise at $frequency Hz"
        }
        set previous $frequency
    }
    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]

    set values {}
    set index 0
    set previous ""
    foreach target $targets {
        if {[measure::number $target] eq "" || $target < $low || $target > $high} {
            error "noise: $target Hz lies outside the spectrum, $low to $high Hz"
        }
        if {$previous ne "" && $target < $previous} {
            error "noise: the frequencies asked for do not rise at $target Hz"
        }
        set previous $target
        while {$index < [llength $frequencies] - 2 && [lindex $frequencies [expr {$index + 1}]] < $target} {
            incr index
        }
        set f0 [lindex $frequencies $index]
        set f1 [lindex $frequencies [expr {$index + 1}]]
        set d0 [lindex $densities $index]
        set d1 [lindex $densities [expr {$index + 1}]]
        set share [expr {log($target / $f0) / log($f1 / $f0)}]
        lappend values [expr {exp(log($d0) + $share * log($d1 / $d0))}]
    }
    return $values
}

# A waveform of count samples every step whose one-sided density follows a
# .noise spectrum up to band and is zero above. Every bin below band gets
# its exact amplitude and a phase from rand(), so one record already has
# the target spectrum and a fixed srand() gives the same waveform on every
# run. Linear interpolation between the samples rolls the density off as
# sinc^4, which the amplitudes make up for.
proc noise::waveform {frequencies densities count step band} {
    if {![string is integer -strict $count] || $count < 4 || ($count & ($count - 1)) != 0} {
        error "noise: a waveform needs a power of two of 4 samples or more, not $count"
    }
    foreach {name value} [list step $step band $band] {
        if {![string is double -strict $value] || $value <= 0} {
            error "noise: a waveform's $name must be above zero, not $value"
        }
    }
    set resolution [expr {1.0 / ($count * $step)}]
    if {$band >= 0.5 / $step || $band < $resolution} {
        error "noise: a band of $band Hz must lie between $resolution Hz and half the sample rate"
    }

    set last [expr {int(floor($band / $resolution + 1e-9))}]
    set bins {}
    for {set k 1} {$k <= $last} {incr k} {
        lappend bins [expr {$k * $resolution}]
    }
    set pi [expr {acos(-1.0)}]
    set spectrum [lrepeat $count {0.0 0.0}]
    set k 0
    foreach frequency $bins density [densities_at $frequencies $densities $bins] {
        incr k
        set argument [expr {$pi * $frequency * $step}]
        set rolloff [expr {pow(sin($argument) / $argument, 4)}]
        set amplitude [expr {$density * sqrt($count / (2.0 * $step * $rolloff))}]
        set phase [expr {2.0 * $pi * rand()}]
        set real [expr {$amplitude * cos($phase)}]
        set imaginary [expr {$amplitude * sin($phase)}]
        lset spectrum $k [list $real $imaginary]
        lset spectrum [expr {$count - $k}] [list $real [expr {-$imaginary}]]
    }
    return [lmap value [math::fourier::inverse_dft $spectrum] {lindex $value 0}]
}

# A B source that repeats the waveform every count steps. A B source sets
# no breakpoints, where a PWL source or trnoise would stop the step at
# every sample.
proc noise::source {name node samples step} {
    set lines [list "b$name $node 0 v = pwl(time,"]
    set index 0
    foreach value [concat $samples [lindex $samples 0]] {
        lappend lines [format "+ %.9g, %.6g," [expr {$index * $step}] $value]
        incr index
    }
    lset lines end [string trimright [lindex $lines end] ,]
    lappend lines "+ )"
    return $lines
}

# One-sided periodogram of a whole record that holds one period, so that
# each bin holds one line of the waveform and no window is needed
proc noise::periodogram {samples step} {
    set samples [measure::doubles noise::periodogram samples $samples]
    set count [llength $samples]
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        error "noise: a periodogram needs a power of two of 4 samples or more, not $count"
    }
    set spectrum {}
    set transform [math::fourier::dft $samples]
    set scale [expr {2.0 * $step / $count}]
    for {set k 1} {$k < $count / 2} {incr k} {
        lassign [lindex $transform $k] real imaginary
        lappend spectrum [list [expr {$k / ($count * $step)}] [expr {$scale * ($real * $real + $imaginary * $imaginary)}]]
    }
    return $spectrum
}

# Integrated input-referred noise of an integration of length time, over
# frequency from low up. Densities are in V per root Hz on a log grid.
proc noise::integrate {frequencies densities time low} {
    set total 0.0
    set previous ""
    foreach frequency $frequencies density $densities {
        set argument [expr {acos(-1) * $frequency * $time}]
        set window [expr {$argument == 0 ? 1.0 : pow(sin($argument) / $argument, 2)}]
        set value [expr {$density * $density * $window}]
        if {$previous ne "" && $frequency > $low} {
            lassign $previous last_frequency last_value
            set from [expr {max($last_frequency, $low)}]
            if {$from > $last_frequency} {
                set last_value [expr {$last_value + ($value - $last_value) * ($from - $last_frequency) / ($frequency - $last_frequency)}]
            }
            set total [expr {$total + 0.5 * ($value + $last_value) * ($frequency - $from)}]
        }
        set previous [list $frequency $value]
    }
    if {$total <= 0} {
        error "noise: the integrated noise is not positive, the spectrum may not reach past $low Hz"
    }
    return [expr {sqrt($total)}]
}

# Decks

# A run of a mismatch sample has SIGNOFF_SEED, and a nominal run has it
# empty and the seed in the header's options.
proc noise::seed {variables header} {
    if {[dict exists $variables SIGNOFF_SEED] && [dict get $variables SIGNOFF_SEED] ne ""} {
        set seed [dict get $variables SIGNOFF_SEED]
        if {![string is integer -strict $seed]} {
            error "noise: the seed $seed is not an integer"
        }
        return $seed
    }
    if {![file readable $header]} {
        error "noise: no header at $header"
    }
    set channel [open $header r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\.options?\s.*\yseed\s*=\s*(\d+)} $text -> seed]} {
        error "noise: neither SIGNOFF_SEED nor the header $header gives a seed"
    }
    return $seed
}

proc noise::header {title} {
    global env
    return [list $title ".include $env(SIGNOFF_HEADER)"]
}

# The comparator on its plates. Carved, it is the netlist's comparator with
# each plate's units as one cap_cmim on VCM and the sampling switch's device
# held off on the plate. Whole, it is sar_front with its switches held off
# and every group parked at VCM. Either way the plates' inputs are the
# nodes levelp and leveln, which the S-curve drives.
proc noise::circuit {mode network clock} {
    global env
    set lines [list ".include $env(SIGNOFF_NETLIST)" \
        ".include [file normalize sizing/sar_front.sizes]" \
        "vvdd vdd 0 {vdd}" "vvref vref 0 {vref}" "vvcm vcm 0 {vcm}" \
        "ibias vdd ibias {cmp_ibias}"]
    if {$mode eq "carved"} {
        dict with network {}
        foreach side {p n} {
            lappend lines "xunits$side top$side vcm cap_cmim w=$unit_w l=$unit_l m=$units" \
                [string map [list @input level$side @top top$side] $switch]
        }
        lappend lines "xcmp topp topn cmpclk outp outn ibias vdd 0 comparator"
    } else {
        lappend lines "vsample sample 0 0" "ven en 0 0" "vdir dir 0 0" \
            "xdut levelp leveln vdd 0 vref vcm ibias sample cmpclk [lrepeat 11 en] [lrepeat 11 dir] outp outn sar_front"
    }
    return [concat $lines [list "cloadp outp 0 10f" "cloadn outn 0 10f"] $clock]
}

# The subcircuits of a netlist by their name in lower case, each with its
# ports in upper case and its instance lines as written
proc noise::subcircuits {caller path} {
    if {![file readable $path]} {
        error "$caller: no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set cells [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            set name [string tolower $name]
            dict set cells $name [dict create ports [string toupper $ports] lines {}]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && [regexp {^[Xx]} $line]} {
            dict with cells $name {lappend lines $line}
        }
    }
    return $cells
}

# The plates' network, read out of the netlist: the units on the DAC's top
# plate, all of one size, and the sampling switch's device on its output,
# written with @input and @top for its terminals and its gate on VSS.
proc noise::network {path} {
    set cells [subcircuits noise $path]
    foreach cell {comparator cdac_array bootsw} {
        if {![dict exists $cells $cell]} {
            error "noise: the netlist $path has no subcircuit $cell"
        }
    }

    # Units
    set units 0
    set sizes {}
    foreach line [dict get $cells cdac_array lines] {
        if {[regexp -nocase {^\S+\s+TOP\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s*$} $line -> w l]} {
            incr units
            lappend sizes [list $w $l]
        }
    }
    if {$units == 0} {
        error "noise: the netlist's cdac_array has no cap_cmim on TOP"
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "noise: the units on TOP come in [llength [lsort -unique $sizes]] sizes"
    }
    lassign [lindex $sizes 0] unit_w unit_l

    # Switch
    set ports [dict get $cells bootsw ports]
    if {[llength $ports] != 5} {
        error "noise: bootsw has the ports $ports, expected VIN VOUT SAMPLE VDD VSS"
    }
    lassign $ports input output - - ground
    set found {}
    foreach line [dict get $cells bootsw lines] {
        set fields [split [regsub -all {\s+} [string trim $line] " "] " "]
        lassign $fields instance drain gate source bulk model
        if {[string toupper $drain] eq $output || [string toupper $source] eq $output} {
            lappend found $fields
        }
    }
    if {[llength $found] != 1} {
        error "noise: bootsw has [llength $found] devices on its output $output, expected the switch alone"
    }
    set fields [lindex $found 0]
    lassign $fields instance drain gate source bulk model
    set map [dict create $output @top $input @input $ground 0]
    set terminals {}
    foreach node [list $drain $source] {
        set key [string toupper $node]
        if {![dict exists $map $key]} {
            error "noise: the switch $instance joins $node, not the bootsw's input and output"
        }
        lappend terminals [dict get $map $key]
    }
    if {[string toupper $bulk] ne $ground} {
        error "noise: the switch $instance has its bulk on $bulk, not on $ground"
    }
    set switch [join [concat xswitch@top [lindex $terminals 0] 0 [lindex $terminals 1] 0 [lrange $fields 5 end]] " "]
    return [dict create units $units unit_w $unit_w unit_l $unit_l switch $switch]
}

# The static case: CMPCLK high with the top plates at VCM, the integration
# nodes held half a swing under VDD and, once its level is known, the tail
# held too. Each pair device's drain noise then flows whole into the sense
# of its own drain.
proc noise::static {mode network corner tail} {
    variable nets
    set swing "cmp_swing_$corner"
    set lines [circuit $mode $network [list "vclock cmpclk 0 {vdd}"]]
    lappend lines "vlevelp levelp 0 {vcm}" "vleveln leveln 0 {vcm}" \
        "vtopp [dict get $nets top_p] 0 dc {vcm} ac 1" "vtopn [dict get $nets top_n] 0 dc {vcm} ac 1" \
        "vlevel level 0 {vdd - $swing / 2}" \
        "vholdp level [dict get $nets dp] 0" "vholdn level [dict get $nets dn] 0" \
        "hsensep sensep 0 vholdp 1" "hsensen sensen 0 vholdn 1"
    if {$tail ne ""} {
        lappend lines "vtail [dict get $nets tail] 0 $tail"
    }
    return $lines
}

proc noise::sources {waveforms} {
    variable nets
    variable step
    return [concat [source noisep noisep [dict get $waveforms p] $step] \
        [source noisen noisen [dict get $waveforms n] $step] \
        [list "gnoisep [dict get $nets dp] [dict get $nets tail] noisep 0 1" \
        "gnoisen [dict get $nets dn] [dict get $nets tail] noisen 0 1"]]
}

proc noise::write_deck {name lines} {
    global env
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set channel [open $path w]
    puts $channel [join [concat $lines {.end}] \n]
    close $channel
    return $path
}

# Runs a deck in the run folder and returns its log. ngspice's exit status
# misses some errors, so the log is searched for them too.
proc noise::simulate {name lines} {
    global env
    set deck [write_deck $name $lines]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$env(SIGNOFF_DIR)' && ngspice -b '$deck' >'$log' 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^(Error|.*\yerror:|.*Simulation interrupted|.*doAnalyses: )} $text line]} {
        set detail [expr {[info exists line] ? $line : $message}]
        error "noise: ngspice failed on $name.sp ($detail), see $log"
    }
    return $text
}

proc noise::printed {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        error "noise: ngspice printed no number for $name"
    }
    return $value
}

# S-curve

# The S-curve's timeline. The offsets, each a multiple of the predicted
# sigma, repeat noise::repeats times in an order shuffled with rand(), so a
# fixed srand() gives the same order. Each decision's plates are set while
# CMPCLK is low before it: the levels step 5 ns after CMPCLK falls, the
# conductance pulls the plates to them from 10 ns to 80 ns, ramps to zero
# in 3 ns, and CMPCLK rises 17 ns later. The first decision's levels are
# set from the start.
proc noise::schedule {sigma vcm} {
    variable offsets
    variable repeats
    variable evaluate
    variable cycle
    variable conductance
    variable first_rise
    foreach {name value} [list sigma $sigma vcm $vcm] {
        if {[measure::number $value] eq "" || $value <= 0} {
            error "noise: the S-curve's $name must be a number above zero, not $value"
        }
    }
    set edge 3e-9
    set start $first_rise

    # Order
    set order {}
    foreach offset $offsets {
        for {set index 0} {$index < $repeats} {incr index} {
            lappend order [list [expr {rand()}] $offset]
        }
    }
    set order [lmap entry [lsort -real -index 0 $order] {lindex $entry 1}]

    # Sources
    set first [expr {[lindex $order 0] * $sigma / 2.0}]
    set positive [list 0 [expr {$vcm + $first}]]
    set negative [list 0 [expr {$vcm - $first}]]
    set gate [list 0 $conductance [expr {$start - 20e-9}] $conductance [expr {$start - 17e-9}] 0]
    set clock {0 0}
    set index 0
    foreach offset $order {
        set rise [expr {$start + $index * $cycle}]
        set fall [expr {$rise + $evaluate}]
        lappend clock $rise 0 [expr {$rise + $edge}] 1 [expr {$fall}] 1 [expr {$fall + $edge}] 0
        incr index
        if {$index < [llength $order]} {
            set half [expr {[lindex $order $index] * $sigma / 2.0}]
            set step [expr {$fall + 5e-9}]
            lappend positive $step [lindex $positive end] [expr {$step + 2e-9}] [expr {$vcm + $half}]
            lappend negative $step [lindex $negative end] [expr {$step + 2e-9}] [expr {$vcm - $half}]
            set next [expr {$start + $index * $cycle}]
            lappend gate [expr {$fall + 10e-9}] 0 [expr {$fall + 11e-9}] $conductance \
                [expr {$next - 20e-9}] $conductance [expr {$next - 17e-9}] 0
        }
    }
    set stop [expr {$start + [llength $order] * $cycle}]
    return [dict create order $order clock $clock positive $positive negative $negative gate $gate stop $stop]
}

# Length of the S-curve's transient
proc noise::duration {} {
    variable offsets
    variable repeats
    variable cycle
    variable first_rise
    return [expr {$first_rise + [llength $offsets] * $repeats * $cycle}]
}

proc noise::pwl {name node points} {
    set lines [list "$name $node 0 pwl("]
    foreach {time value} $points {
        lappend lines [format "+ %.9g %.9g" $time $value]
    }
    lappend lines "+ )"
    return $lines
}

# Sources of the S-curve: CMPCLK, the plates' levels and the conductance
# that sets the plates, a B source on each plate.
proc noise::drive {schedule vdd} {
    variable nets
    set clock [lmap {time value} [dict get $schedule clock] {list $time [expr {$value * $vdd}]}]
    return [concat [pwl vclock cmpclk [concat {*}$clock]] \
        [pwl vlevelp levelp [dict get $schedule positive]] \
        [pwl vleveln leveln [dict get $schedule negative]] \
        [pwl vgate gate [dict get $schedule gate]] \
        [list "bsetp 0 [dict get $nets top_p] i = v(gate) * (v(levelp) - v([dict get $nets top_p]))" \
        "bsetn 0 [dict get $nets top_n] i = v(gate) * (v(leveln) - v([dict get $nets top_n]))"]]
}

# One window around each decision, from its held level 10 ns before CMPCLK
# rises to 10 ns after it falls. Each window holds a single cycle, so the
# decisions are read window by window rather than over the whole record.
proc noise::windows {schedule} {
    set windows {}
    foreach {rise - - - fall - - -} [lrange [dict get $schedule clock] 2 end] {
        lappend windows [list [expr {$rise - 10e-9}] [expr {$fall + 13e-9}]]
    }
    return $windows
}

# The part of a waveform dict from one time to another, found by bisection
proc noise::slice {data from to} {
    set times [dict get $data time]
    set first [expr {max([lsearch -sorted -real -bisect $times $from], 0)}]
    set last [lsearch -sorted -real -bisect $times $to]
    if {$last < 0 || $first >= $last || [lindex $times $last] < $from} {
        error "noise: the data holds no points from $from s to $to s"
    }
    if {$last < [llength $times] - 1} {
        incr last
    }
    return [dict map {name values} $data {lrange $values $first $last}]
}

# The S-curve's decisions, one a line: the nominal offset in predicted
# sigma, the held differential in uV and 1 for OUTP or 0 for OUTN
proc noise::write_decisions {path result} {
    set channel [open $path w]
    foreach level [dict get $result levels] offset [dict get $result offsets] one [dict get $result ones] {
        puts $channel [format "%5s %10.3f %d" $level [expr {$offset * 1e6}] $one]
    }
    close $channel
}

# Decisions of the counted cycles, 1 for OUTP, 0 for OUTN, with the held
# differential that each saw and the nominal offset of its block.
proc noise::decisions {data vdd skip nominal per} {
    set cycles [decision::cycles $data $vdd]
    set count [expr {[llength $cycles] - $skip}]
    if {$count != [llength $nominal] * $per} {
        error "noise: expected [expr {[llength $nominal] * $per}] counted decisions, found $count"
    }
    set offsets {}
    set ones {}
    set levels {}
    set undecided 0
    set index 0
    foreach cycle [lrange $cycles $skip end] {
        set result [decision::one $data $vdd {*}$cycle]
        set level [lindex $nominal [expr {$index / $per}]]
        incr index
        switch [dict get $result winner] {
            outp { set one 1 }
            outn { set one 0 }
            default { incr undecided; continue }
        }
        lappend offsets [dict get $result held]
        lappend ones $one
        lappend levels $level
    }
    return [dict create offsets $offsets ones $ones levels $levels undecided $undecided]
}

# Main

# Called with no argument, the bench decides on the comparator carved out
# of the netlist. With "block" it decides on the whole sar_front instead,
# with the same sources and timeline, which checks the carving.
proc noise::main {{mode carved}} {
    global env
    variable layouts
    variable nets
    variable devices
    variable step
    variable band
    variable longest
    variable check_bands
    variable noise_grid
    variable held_drop

    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "noise: $name is not set, run this as a command bench under signoff"
        }
    }
    if {![dict exists $layouts $mode]} {
        error "noise: unknown mode \"$mode\", expected carved or block"
    }
    set layout [dict get $layouts $mode]
    set nets [dict filter $layout key dp dn tail top_p top_n]
    set devices [dict create p [dict get $layout device_p] n [dict get $layout device_n]]
    set network [network $env(SIGNOFF_NETLIST)]
    set corner $env(SIGNOFF_CORNER)
    if {![dict exists $held_drop $corner]} {
        error "noise: no held level for the corner $corner"
    }
    set sizes [table::read sizing/sar_front.sizes]
    set figures [dict create]

    # Operating point of the static case
    set lines [concat [header "noise: static operating point"] [static $mode $network $corner ""] [list .control \
        "set num_threads=1" op \
        "let tail_level = v([dict get $nets tail])" "let drain_p = i(vholdp)" "let drain_n = i(vholdn)" \
        {echo "tail_level = $&tail_level"} {echo "drain_p = $&drain_p"} {echo "drain_n = $&drain_n"} .endc]]
    set text [simulate noise_op $lines]
    set tail [printed $text tail_level]
    set drain [expr {([printed $text drain_p] + [printed $text drain_n]) / 2.0}]
    dict set figures pair_current_na [expr {$drain * 1e9}]

    # .noise of each pair device into its own drain
    set lines [concat [header "noise: static .noise"] [static $mode $network $corner $tail] [list .control \
        "set num_threads=1" "set filetype=ascii" \
        "noise v(sensep) vtopp $noise_grid 1" "setplot noise1" "write noise_p.raw all" \
        "noise v(sensen) vtopn $noise_grid 1" "setplot noise3" "write noise_n.raw all" .endc]]
    simulate noise_static $lines

    # Sources, one record long enough for the S-curve
    set count 4
    while {$count * $step < [duration]} {
        set count [expr {$count * 2}]
    }
    set lowest [expr {1.0 / ($count * $step)}]
    dict set figures record_us [expr {$count * $step * 1e6}]
    dict set figures lowest_khz [expr {$lowest * 1e-3}]
    expr {srand([seed [array get env SIGNOFF_SEED] $env(SIGNOFF_HEADER)])}
    set model 0.0
    set capacitance [table::get $sizes cmp_cint]
    set swing [table::get $sizes cmp_swing_$corner]
    set integration [expr {$capacitance * $swing / $drain}]
    foreach side {p n} {
        set raw [read_raw [file join $env(SIGNOFF_DIR) noise_$side.raw]]
        set frequencies [column $raw frequency]
        set device [column $raw [dict get $devices $side]]
        set output [column $raw onoise_spectrum]
        set input [column $raw inoise_spectrum]
        dict set waveforms $side [waveform $frequencies $device $count $step $band]
        dict set spectra $side [dict create frequencies $frequencies device $device]

        # Input-referred density of this device alone, through the gain of
        # the static case
        set referred {}
        foreach density $device total $output base $input {
            lappend referred [expr {$density * $base / $total}]
        }
        set part [integrate $frequencies $referred $integration $lowest]
        set model [expr {$model + $part * $part}]
    }
    set model [expr {sqrt($model)}]
    dict set figures integration_ns [expr {$integration * 1e9}]
    dict set figures model_uvrms [expr {$model * 1e6}]

    # Sources in place: with drains and tail held, each sense must carry its
    # own source's current and nothing of the other's.
    set lines [concat [header "noise: sources in the static case"] [static $mode $network $corner $tail] [sources $waveforms] \
        [list .control "set num_threads=1" "save v(noisep) v(noisen) i(vholdp) i(vholdn)" \
        "tran $step [expr {400 * $step}] 0 $step" \
        "linearize v(noisep) v(noisen) i(vholdp) i(vholdn)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata attach.data v(noisep) v(noisen) i(vholdp) i(vholdn)" .endc]]
    simulate noise_attach $lines
    set attach [measure::read_columns [file join $env(SIGNOFF_DIR) attach.data] \
        {v(noisep) v(noisen) i(vholdp) i(vholdn)}]
    foreach side {p n} {
        set gain [transfer [dict get $attach v(noise$side)] [dict get $attach i(vhold$side)]]
        dict set figures attach_$side $gain
        dict set transfers $side [expr {$gain * $gain}]
        set rest {}
        foreach source [dict get $attach v(noise$side)] sensed [dict get $attach i(vhold$side)] {
            lappend rest [expr {$sensed - $gain * $source}]
        }
        dict set residues $side $rest
    }

    # The two sources are independent, so a leak is sought in what is left
    # of the other sense once its own source is taken out.
    foreach side {p n} other {n p} {
        set leak [transfer [dict get $attach v(noise$side)] [dict get $residues $other]]
        if {abs($leak) > 0.01} {
            error "noise: the $side source reaches the other drain's sense with a gain of $leak"
        }
    }

    # Injected density against .noise, in bands, from a transient of the
    # sources alone over one whole period, read every half sample
    set half [expr {$step / 2.0}]
    set lines [concat [header "noise: sources alone"] [source noisep noisep [dict get $waveforms p] $step] \
        [source noisen noisen [dict get $waveforms n] $step] [list "rnoisep noisep 0 1" "rnoisen noisen 0 1" \
        .control "set num_threads=1" "tran $half [expr {$count * $step}] 0 $half" \
        "linearize v(noisep) v(noisen)" "set wr_singlescale" "set wr_vecnames" \
        "wrdata sources.data v(noisep) v(noisen)" .endc]]
    simulate noise_sources $lines
    set alone [measure::read_columns [file join $env(SIGNOFF_DIR) sources.data] {v(noisep) v(noisen)}]
    set errors {}
    foreach side {p n} {
        set spectrum [periodogram [lrange [dict get $alone v(noise$side)] 0 [expr {2 * $count - 1}]] $half]
        set frequencies [dict get $spectra $side frequencies]
        set device [dict get $spectra $side device]
        foreach range $check_bands {
            lassign $range low high
            set bins {}
            foreach pair $spectrum {
                lassign $pair frequency -
                if {$frequency >= $low && $frequency < $high} {
                    lappend bins $frequency
                }
            }
            set expected [lmap density [densities_at $frequencies $device $bins] {expr {$density * $density}}]
            set expected [expr {[tcl::mathop::+ {*}$expected] / [llength $expected]}]
            set injected [expr {[dict get $transfers $side] * [measure::band_mean $spectrum $low $high]}]
            set error [expr {100.0 * abs($injected / $expected - 1.0)}]
            dict set figures psd_${side}_[format %.0f [expr {$low / 1e3}]]k_pct $error
            lappend errors $error
        }
    }
    dict set figures psd_error_pct [measure::greatest $errors]

    # S-curve
    set vdd [table::get $sizes vdd]
    set schedule [schedule $model [expr {[table::get $sizes vcm] - [dict get $held_drop $corner]}]]
    set lines [concat [header "noise: S-curve of the comparator, $mode"] \
        [circuit $mode $network [drive $schedule $vdd]] \
        [sources $waveforms] \
        [list .control "set num_threads=1" "option reltol=1e-5" \
        "save v(vdd) v(cmpclk) v(outp) v(outn) v([dict get $nets top_p]) v([dict get $nets top_n])" \
        "tran 1n [dict get $schedule stop] 0 $longest" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata scurve.data v(vdd) v(cmpclk) v(outp) v(outn) v([dict get $nets top_p]) v([dict get $nets top_n])" .endc]]
    simulate noise_scurve $lines
    set data [measure::read_columns [file join $env(SIGNOFF_DIR) scurve.data] \
        [list v(vdd) v(cmpclk) v(outp) v(outn) v([dict get $nets top_p]) v([dict get $nets top_n])]]
    foreach side {p n} {
        dict set data v(xdut.vtop_$side) [dict get $data v([dict get $nets top_$side])]
    }
    set result [dict create offsets {} ones {} levels {} undecided 0]
    foreach window [windows $schedule] offset [dict get $schedule order] {
        set part [decisions [slice $data {*}$window] $vdd 0 [list $offset] 1]
        foreach key {offsets ones levels} {
            dict lappend result $key {*}[dict get $part $key]
        }
        dict incr result undecided [dict get $part undecided]
    }
    dict set figures undecided [dict get $result undecided]
    write_decisions [file join $env(SIGNOFF_DIR) decisions.txt] $result


    # Share of ones and mean held differential at each nominal offset
    set index 0
    foreach share [measure::shares [dict get $result levels] [dict get $result ones]] {
        incr index
        lassign $share level count ones
        set held {}
        foreach offset [dict get $result offsets] nominal [dict get $result levels] {
            if {$nominal == $level} {
                lappend held $offset
            }
        }
        dict set figures offset_${index}_uv [expr {[tcl::mathop::+ {*}$held] / [llength $held] * 1e6}]
        dict set figures share_$index [expr {double($ones) / $count}]
    }
    if {[dict get $result undecided] == 0} {
        set fitted [measure::probit_fit [dict get $result offsets] [dict get $result ones]]
        dict set figures centre_uv [expr {[dict get $fitted centre] * 1e6}]
        dict set figures noise_uvrms [expr {[dict get $fitted sigma] * 1e6}]
        dict set figures model_ratio [expr {[dict get $fitted sigma] / $model}]
    } else {
        puts "noise: [dict get $result undecided] decisions were not taken while CMPCLK was high, so no S-curve fit"
    }

    dict set figures decisions [llength [dict get $result ones]]
    measure::print $figures
}

# Gain of a sensed current against its source, by least squares after the
# means are taken out.
proc noise::transfer {source sensed} {
    if {[llength $source] != [llength $sensed] || [llength $source] < 10} {
        error "noise: a source and its sense need ten samples or more of equal count"
    }
    set source_mean [expr {[tcl::mathop::+ {*}$source] / [llength $source]}]
    set sensed_mean [expr {[tcl::mathop::+ {*}$sensed] / [llength $sensed]}]
    set product 0.0
    set square 0.0
    foreach x $source y $sensed {
        set product [expr {$product + ($x - $source_mean) * ($y - $sensed_mean)}]
        set square [expr {$square + ($x - $source_mean) * ($x - $source_mean)}]
    }
    if {[tcl::mathfunc::min {*}$source] == [tcl::mathfunc::max {*}$source]} {
        error "noise: the source does not move"
    }
    return [expr {$product / $square}]
}

measure::run_script [info script] {noise::main {*}$argv}
