source tests/harness.tcl
source benches/offset.tcl

set vdd 3.3
set lsb [expr {6.0 / 2048}]

# Decision data

# Columns from cycles in ns, each a list of rise, fall, output, at and held.
# CMPCLK is high from rise to fall. The output, outp or outn, rises at at
# and falls with the clock, and none leaves both low. The held differential
# applies from the previous fall on.
proc cycle_data {stop cycles} {
    global vdd
    set times [list 0.0 $stop]
    foreach cycle $cycles {
        lassign $cycle rise fall output at
        foreach edge [list $rise $fall $at] {
            if {$edge ne ""} {
                lappend times [expr {$edge - 0.1}] [expr {$edge + 0.1}]
            }
        }
    }
    set times [lmap time [lsort -real -unique $times] {expr {$time <= $stop ? $time : [continue]}}]
    set data [dict create time {} v(vdd) {} v(cmpclk) {} v(outp) {} v(outn) {} v(xdut.vtop_p) {} v(xdut.vtop_n) {}]
    foreach time $times {
        set levels [dict create cmpclk 0.0 outp 0.0 outn 0.0]
        set held 0.0
        set previous 0.0
        foreach cycle $cycles {
            lassign $cycle rise fall output at value
            if {$time >= $previous} {
                set held $value
            }
            if {$time >= $rise + 0.1 && $time <= $fall - 0.1} {
                dict set levels cmpclk $vdd
                if {$output ne "none" && $time >= $at + 0.1} {
                    dict set levels $output $vdd
                }
            }
            set previous $fall
        }
        dict lappend data time [expr {$time * 1e-9}]
        dict lappend data v(vdd) $vdd
        foreach name {cmpclk outp outn} {
            dict lappend data v($name) [dict get $levels $name]
        }
        dict lappend data v(xdut.vtop_p) [expr {1.65 + $held / 2.0}]
        dict lappend data v(xdut.vtop_n) [expr {1.65 - $held / 2.0}]
    }
    return $data
}

proc step_results {stop cycles} {
    global vdd
    lmap result [offset::steps [cycle_data $stop $cycles] $vdd] {
        lassign $result held winner
        list [format %.6g $held] $winner
    }
}

harness::case steps_three {
    step_results 100 {{20 40 outp 30 0} {50 70 outn 62 -0.032} {80 95 outp 90 -0.016}}
} {{0 outp} {-0.032 outn} {-0.016 outp}}

harness::case steps_no_decision {
    step_results 100 {{20 40 outp 30 0} {50 70 none {} 0.001}}
} {{0 outp} {0.001 none}}

# An output that rises after CMPCLK has fallen is not a decision.
harness::case steps_output_after_fall {
    step_results 100 {{20 40 outn 45 0.002}}
} {{0.002 none}}

harness::case steps_none {
    step_results 100 {}
} {}

harness::refuses steps_clock_never_falls {
    step_results 100 {{20 40 outp 30 0} {50 120 outn 62 -0.032}}
} {decision: CMPCLK rises at 5*e-8 s and does not fall before the data ends}

harness::refuses steps_missing_column {
    offset::steps [dict remove [cycle_data 100 {{20 40 outp 30 0}}] v(outn)] $vdd
} {decision: the data has no column v(outn)}

# Bracket

proc bracket_result {steps} {
    lmap value [offset::bracket $steps] {format %.6g $value}
}

harness::case bracket_bisection {
    bracket_result {{0 outp} {-0.032 outn} {-0.016 outp} {-0.024 outp} {-0.028 outn}}
} {-0.026 0.004}

harness::case bracket_closest_outn_first {
    bracket_result {{-0.003 outn} {-0.001 outn} {0.002 outp} {0.005 outp}}
} {0.0005 0.003}

harness::case bracket_closest_outn_last {
    bracket_result {{0.005 outp} {0.002 outp} {-0.001 outn} {-0.003 outn}}
} {0.0005 0.003}

harness::case bracket_just_apart {
    bracket_result {{0.001 outn} {0.0010001 outp}}
} {0.00100005 1e-07}

harness::refuses bracket_equal {
    offset::bracket {{0.001 outn} {0.001 outp}}
} {offset: OUTN won at 0.001 V and OUTP at 0.001 V, so the decision does not flip once}

harness::refuses bracket_crossed {
    offset::bracket {{0.002 outn} {0.001 outp} {0.003 outp}}
} {offset: OUTN won at 0.002 V and OUTP at 0.001 V, so the decision does not flip once}

harness::refuses bracket_above_range {
    offset::bracket {{0 outn} {0.032 outn} {0.048 outn}}
} {offset: OUTN won every step, so the offset lies above the search range}

harness::refuses bracket_below_range {
    offset::bracket {{0 outp} {-0.032 outp}}
} {offset: OUTP won every step, so the offset lies below the search range}

harness::refuses bracket_no_decision {
    offset::bracket {{0 outp} {-0.032 none}}
} {offset: no decision at step 1, held at -0.032 V}

harness::refuses bracket_unknown_winner {
    offset::bracket {{0 outp} {-0.032 both}}
} {offset: step 1 has an unknown winner: both}

harness::refuses bracket_garbled_held {
    offset::bracket {{0 outp} {-0.03x outn}}
} {offset: the held differential of step 1 is not a number: -0.03x}

harness::refuses bracket_short_step {
    offset::bracket {{0 outp} {-0.032}}
} {offset: step 1 is not a held differential and a winner: -0.032}

harness::refuses bracket_empty {
    offset::bracket {}
} {offset: no steps}

# Bench

proc data_file {lines} {
    set folder [harness::temporary_folder]
    set channel [open [file join $folder offset.data] w]
    puts $channel "time v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n) v(level)"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    return $folder
}

harness::refuses figures_missing_data {
    offset::figures [harness::temporary_folder] $lsb 9
} {measure::read_columns: no data file at */offset.data}

harness::refuses figures_garbled_data {
    offset::figures [data_file {{0 3.3 0 0 0 1.65 1.65 0} {1e-9 3.3 3.3 0 x 1.65 1.65 0}}] $lsb 9
} {measure::read_columns: *offset.data line 3 holds a field that is not a number: x}

proc bench_file {count} {
    set cycles {}
    set level 0.0
    set step 0.064
    for {set index 0} {$index < $count} {incr index} {
        set rise [expr {20 + 30 * $index}]
        set output [expr {$level > -0.0206 ? "outp" : "outn"}]
        lappend cycles [list $rise [expr {$rise + 20}] $output [expr {$rise + 10}] $level]
        set step [expr {$step / 2.0}]
        set level [expr {$output eq "outp" ? $level - $step : $level + $step}]
    }
    set data [cycle_data [expr {30 * $count + 20}] $cycles]
    set names {time v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)}
    set lines {}
    foreach time [dict get $data time] index [lsearch -all [dict get $data time] *] {
        lappend lines [join [lmap name $names {lindex [dict get $data $name] $index}]]
    }
    set folder [harness::temporary_folder]
    set channel [open [file join $folder offset.data] w]
    puts $channel [join $names]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

# The decision flips at -20.6 mV, between the steps at -20.75 mV and
# -20.5 mV.
harness::case figures_nine_steps {
    lassign [offset::figures [bench_file 9] $lsb 9] lines figures
    dict map {name value} $figures {format %.6g $value}
} {offset_uv -20625 offset_lsb -7.04 resolution_uv 250}

harness::refuses figures_eight_steps {
    offset::figures [bench_file 8] $lsb 9
} {offset: expected 9 decisions, found 8}

harness::refuses figures_ten_steps {
    offset::figures [bench_file 10] $lsb 9
} {offset: expected 9 decisions, found 10}

# Deck

proc deck_file {text} {
    set path [file join [harness::temporary_folder] offset.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

harness::case deck_steps_bench {
    offset::deck_steps benches/offset.sp
} 9

harness::case deck_steps_two {
    offset::deck_steps [deck_file "title\n.param steps = 2\n.param range = 64m\n"]
} 2

harness::refuses deck_steps_one {
    offset::deck_steps [deck_file "title\n.param steps = 1\n"]
} {offset: the deck's steps is not a whole number of at least two: 1}

harness::refuses deck_steps_garbled {
    offset::deck_steps [deck_file "title\n.param steps = 9x\n"]
} {offset: the deck's steps is not a whole number of at least two: 9x}

harness::refuses deck_steps_absent {
    offset::deck_steps [deck_file "title\n.param range = 64m\n"]
} {offset: * holds 0 lines .param steps, expected one}

harness::refuses deck_steps_twice {
    offset::deck_steps [deck_file "title\n.param steps = 9\n.param steps = 8\n"]
} {offset: * holds 2 lines .param steps, expected one}

harness::refuses deck_missing {
    offset::deck_steps build/tests/no_such_deck.sp
} {offset: no deck at build/tests/no_such_deck.sp}

harness::done
