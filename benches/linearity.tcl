source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. sizing table.tcl]
source [file join [file dirname [info script]] .. sizing cdac.tcl]

namespace eval linearity {
    variable nets [dict create top_p xdut.vtop_p top_n xdut.vtop_n]

    # Each group moves once, as in a conversion, 400 ns after the one
    # before. That is twice the sizing's settling time of the 512 group to a
    # quarter LSB at ss, so each step settles to well under a thousandth of
    # an LSB. The plates are read 5 ns ahead of each edge.
    variable edge 400e-9
    variable ahead 5e-9
    variable slope 2e-9

    # The 512 group sends the P side up and every other group sends it
    # down, so that the plates stay within the swing of a conversion near
    # zero.
    variable up {10}

    # Coherent near-Nyquist sine through the loop
    variable points 4096
    variable cycles 2047
    variable phase 0.1
}

# Decoder weights

# The nominal weight of each step, as the SAR logic model's own function
# gives it, in the order of the steps.
proc linearity::decoder_weights {file} {
    if {![file readable $file]} {
        error "linearity: no SAR logic model at $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![regexp {function integer weight;(.*?)endfunction} $text -> body]} {
        error "linearity: $file has no function weight"
    }
    set weights [dict create]
    foreach line [split $body \n] {
        set line [string trim $line]
        if {[regexp {^(\d+): weight = (\d+);$} $line -> step value]} {
            if {[dict exists $weights $step]} {
                error "linearity: $file gives the weight of step $step twice"
            }
            dict set weights $step $value
        } elseif {$line ne "" && ![regexp {^(input integer step;|case \(step\)|default: weight = 0;|endcase)$} $line]} {
            error "linearity: $file has a line in function weight that is not read: $line"
        }
    }
    set count [dict size $weights]
    if {$count == 0} {
        error "linearity: $file gives no weights"
    }
    set ordered {}
    for {set step 0} {$step < $count} {incr step} {
        if {![dict exists $weights $step]} {
            error "linearity: $file gives no weight for step $step"
        }
        lappend ordered [dict get $weights $step]
    }
    return $ordered
}

# Deck

# Group k moves at slot k + 1. The slots before the first move and after
# the last are quiet, and the reads over them give the slow common drift
# of the floating plates.
proc linearity::edge_time {slot} {
    variable edge
    return [expr {($slot + 2) * $edge}]
}

# Read k comes just ahead of the edge of slot k - 1, so reads k + 1 and
# k + 2 bracket the move of group k.
proc linearity::read_time {read} {
    variable ahead
    return [expr {[edge_time [expr {$read - 1}]] - $ahead}]
}

proc linearity::deck {header netlist sizes groups} {
    variable nets
    variable slope
    variable up
    set lines [list "linearity: each group of both arrays stepped once with the top plates floating" \
        ".include $header" ".include $netlist" ".include $sizes" \
        "vvdd vdd 0 {vdd}" "vvref vref 0 {vref}" "vvcm vcm 0 {vcm}" \
        "ibias vdd ibias {cmp_ibias}" "vsample sample 0 0" "vclock cmpclk 0 0" \
        "vinp vinp 0 {vcm}" "vinn vinn 0 {vcm}"]
    set slot 0
    foreach group $groups {
        set time [edge_time $slot]
        lappend lines "ven$group en$group 0 pwl(0 0 [format %.6g $time] 0 [format %.6g [expr {$time + $slope}]] {vdd})"
        lappend lines "vdir$group dir$group 0 [expr {$group in $up ? "{vdd}" : 0}]"
        incr slot
    }
    set order [lsort -integer $groups]
    lappend lines "xdut vinp vinn vdd 0 vref vcm ibias sample cmpclk [lmap group $order {set _ en$group}] [lmap group $order {set _ dir$group}] outp outn sar_front"

    # The top plates start at VCM, as after a sample of zero. SAMPLE stays
    # low, so they float from there.
    lappend lines ".ic v([dict get $nets top_p])={vcm} v([dict get $nets top_n])={vcm}"

    # A shunt of 1e14 ohm on every node gives the decode's stack nodes,
    # which float between off devices, a path at the operating point.
    # Without it the operating point failed in 2 of the 40 mismatch
    # samples, and with 1e15 ohm in one sample of the extracted study. A
    # shunt of 1e12 ohm let the floating top plates drift by 80 uV a step,
    # and this one moves them by under 1 uV.
    lappend lines ".option rshunt=1e14"

    # ngspice's meas prints seven digits, a microvolt on the plates, so the
    # reads are printed again with twelve.
    set count [llength $groups]
    lappend lines .control "set num_threads=1" "set numdgt=12" \
        "tran 10n [format %.6g [edge_time [expr {$count + 1}]]] 0 100n"
    for {set read 0} {$read <= $count + 2} {incr read} {
        foreach side {p n} {
            lappend lines "meas tran at${read}_$side find v([dict get $nets top_$side]) at=[format %.6g [read_time $read]]" \
                "let read${read}_$side = at${read}_$side" "print read${read}_$side"
        }
    }
    lappend lines .endc
    return $lines
}

# Weights

proc linearity::value {text name} {
    set found [regexp -all -line -inline "^$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "linearity: ngspice printed [expr {[llength $found] / 2}] values for $name, one expected"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "linearity: ngspice printed $name = $value, not a number"
    }
    return $value
}

# Each group's weight on each side is its plate's step as a share of Ct,
# the step over VREF - VCM where the group went up and over VCM where it
# went down. The plates drift together by tens of microvolts a
# microsecond, so each side's step loses the drift over its slot, which
# goes linearly in time from the first quiet slot's rate to the last's.
# The differential step adds the two sides' moves in the sense of the
# group's move, and the drift drops out of it.
proc linearity::weights {text groups vref vcm} {
    variable up
    set count [llength $groups]
    foreach side {p n} {
        set first [expr {[value $text read1_$side] - [value $text read0_$side]}]
        set last [expr {[value $text read[expr {$count + 2}]_$side] - [value $text read[expr {$count + 1}]_$side]}]
        set drift($side) [list $first $last]
    }
    set result [dict create]
    set read 1
    set slot 1
    foreach group $groups {
        set next [expr {$read + 1}]
        foreach side {p n} {
            lassign $drift($side) first last
            set share [expr {double($slot) / ($count + 1)}]
            set $side [expr {[value $text read${next}_$side] - [value $text read${read}_$side] \
                - $first - ($last - $first) * $share}]
        }
        incr slot
        if {$group in $up} {
            set sense 1
            set rise_p [expr {$vref - $vcm}]
            set rise_n [expr {-$vcm}]
        } else {
            set sense -1
            set rise_p [expr {-$vcm}]
            set rise_n [expr {$vref - $vcm}]
        }
        if {$p * $sense <= 0 || $n * $sense >= 0} {
            error "linearity: group $group moved its plates the wrong way, P by $p V and N by $n V"
        }
        dict set result $group [dict create weight_p [expr {$p / $rise_p}] weight_n [expr {$n / $rise_n}] \
            step [expr {$sense * ($p - $n)}]]
        set read $next
    }
    return $result
}

# Conversion

# The code of each input, by bisection of the leaves, which
# cdac::intervals returns in rising input order.
proc linearity::code {leaves input} {
    set count [expr {[llength $leaves] / 3}]
    if {$input < [lindex $leaves 0] || $input > [lindex $leaves end-1]} {
        error "linearity: input $input lies outside the converted range"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $leaves [expr {3 * $middle}]] <= $input} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return [lindex $leaves [expr {3 * $low + 2}]]
}

# ENOB of a coherent sine from its SINAD, with the amplitude and phase of
# the sine at its known frequency fitted by least squares. At a whole
# number of cycles the fit reduces to the two sums below.
proc linearity::enob {leaves centre amplitude points cycles phase} {
    if {$cycles <= 0 || 2 * $cycles >= $points} {
        error "linearity: $cycles cycles in $points points is not under Nyquist"
    }
    set pi 3.141592653589793
    set codes {}
    for {set i 0} {$i < $points} {incr i} {
        lappend codes [code $leaves [expr {$centre + $amplitude * sin(2 * $pi * $cycles * $i / $points + $phase)}]]
    }
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($points)}]
    set sine 0.0
    set cosine 0.0
    set i 0
    foreach value $codes {
        set angle [expr {2 * $pi * $cycles * $i / $points}]
        set sine [expr {$sine + ($value - $mean) * sin($angle)}]
        set cosine [expr {$cosine + ($value - $mean) * cos($angle)}]
        incr i
    }
    set sine [expr {2.0 * $sine / $points}]
    set cosine [expr {2.0 * $cosine / $points}]
    set residue 0.0
    set i 0
    foreach value $codes {
        set angle [expr {2 * $pi * $cycles * $i / $points}]
        set error [expr {$value - $mean - $sine * sin($angle) - $cosine * cos($angle)}]
        set residue [expr {$residue + $error * $error}]
        incr i
    }
    set residue [expr {$residue / $points}]
    set signal [expr {($sine * $sine + $cosine * $cosine) / 2.0}]
    if {$residue <= 0} {
        error "linearity: the sine came through without error, so no SINAD"
    }
    set sinad [expr {10.0 * log10($signal / $residue)}]
    return [expr {($sinad - 1.76) / 6.02}]
}

# Figures of one set of steps through the loop, over the input from low
# to high. The sine spans the input less an LSB at each end.
proc linearity::figures {steps decoder low high lsb} {
    variable points
    variable cycles
    variable phase
    set leaves [cdac::intervals $steps $decoder $low $high]
    set result [cdac::linearity $leaves $decoder]
    set figures [dict create \
        dnl_lsb [expr {abs([dict get $result dnl])}] \
        inl_lsb [expr {abs([dict get $result inl])}] \
        dnl_inl_ok [expr {[cdac::passes $result] ? 1 : 0}] \
        clipped [dict get $result clipped]]
    dict set figures enob [enob $leaves [expr {($low + $high) / 2.0}] [expr {($high - $low) / 2.0 - $lsb}] $points $cycles $phase]
    return $figures
}

proc linearity::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "linearity: $name is not set, run this as a command bench under signoff"
        }
    }
    set sizes_file [file normalize sizing/sar_front.sizes]
    set sizes [table::read $sizes_file]
    set decoder [decoder_weights benches/sar_logic.v]
    set groups {}
    for {set group [expr {[llength $decoder] - 1}]} {$group >= 0} {incr group -1} {
        lappend groups $group
    }

    set deck [file join $env(SIGNOFF_DIR) linearity.sp]
    set channel [open $deck w]
    puts $channel [join [concat [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $sizes_file $groups] .end] \n]
    close $channel
    set log [file join $env(SIGNOFF_DIR) linearity.log]
    set status [catch {exec -ignorestderr sh -c "cd '$env(SIGNOFF_DIR)' && ngspice -b '$deck' >'$log' 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^(Error|.*\yerror:|.*Simulation interrupted|.*doAnalyses: )} $text line]} {
        set detail [expr {[info exists line] ? $line : $message}]
        error "linearity: ngspice failed on linearity.sp ($detail), see $log"
    }

    set measured [weights $text $groups [table::get $sizes vref] [table::get $sizes vcm]]
    set figures [dict create]
    set steps {}
    foreach group $groups {
        dict set figures weight_p$group [dict get $measured $group weight_p]
        dict set figures weight_n$group [dict get $measured $group weight_n]
        lappend steps [dict get $measured $group step]
    }
    set range [expr {[table::get $sizes vin_high] - [table::get $sizes vin_low]}]
    set figures [dict merge $figures [figures $steps $decoder -$range $range [table::get $sizes lsb]]]
    puts "linearity: ENOB from quantisation and the measured weights alone, without kT/C or comparator noise"
    measure::print $figures
}

measure::run_script [info script] linearity::main
