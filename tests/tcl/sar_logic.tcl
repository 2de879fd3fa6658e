source tests/harness.tcl
source sizing/table.tcl

set root [pwd]
set nominal {512 256 128 64 64 32 16 8 4 2 1}

proc read_text {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# SPICE numbers with a scale suffix, as the decks write them
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "\"$text\" is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

proc deck_param {file name} {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" [read_text $file] -> value]} {
        error "$file gives no .param $name"
    }
    return [spice_number $value]
}

# Compiling

proc compile {output args} {
    file mkdir [file dirname $output]
    if {[catch {exec iverilog -o $output {*}$args 2>@1} message]} {
        error "iverilog: [string trim $message]"
    }
    return $message
}

harness::case compiles {
    compile build/benches/sar_logic.vvp benches/sar_logic.v
    file exists build/benches/sar_logic.vvp
} 1

harness::case compiles_without_warnings {
    set folder [harness::temporary_folder]
    string trim [compile $folder/sar_logic.vvp -Wall benches/sar_logic.v]
} {}

harness::refuses compile_garbled {
    set folder [harness::temporary_folder]
    compile $folder/garbled.vvp tests/cases/sar_logic_garbled.v
} {iverilog:*syntax error*}

# Model against a scripted comparator

# Runs tests/cases/sar_logic_tb.v on a model and returns its report as a
# dict of "name = values" lines. Every line that the checks read must be
# there.
proc logic_report {model} {
    set folder [harness::temporary_folder]
    compile $folder/tb.vvp tests/cases/sar_logic_tb.v $model
    set output [exec vvp -n $folder/tb.vvp]
    set report [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name values]} {
            dict set report $name [string trim $values]
        }
    }
    foreach name {sample_fall first_cycle last_cycle cycles code_time done_time length released held order moves directions codes flags} {
        if {![dict exists $report $name]} {
            error "the model's test bench printed no $name"
        }
    }
    return $report
}

# Weights of the steps from the codes of conversions with one high decision
# each. The code is D + 1087.5, so the all-low conversion gives 0 and one
# high decision adds twice its weight.
proc weights_of {report} {
    set codes [dict get $report codes]
    set low [lindex $codes 0]
    set weights {}
    foreach code [lrange $codes 1 12] {
        lappend weights [expr {($code - $low) / 2.0}]
    }
    return [lmap weight $weights {format %g $weight}]
}

set report [logic_report benches/sar_logic.v]

harness::case nominal_weights {
    lrange [weights_of $report] 0 10
} $nominal

harness::case last_decision_half_unit {
    lindex [weights_of $report] 11
} 0.5

harness::case code_range {
    set codes [dict get $report codes]
    list [expr {[lindex $codes 0] - 1087.5}] [expr {[lindex $codes 13] - 1087.5}]
} {-1087.5 1087.5}

# Decisions 1 0 1 1 0 0 1 1 0 1 0 1 give
# 512 - 256 + 128 + 64 - 64 - 32 + 16 + 8 - 4 + 2 - 1 + 0.5 = 373.5
harness::case code_mixed {
    expr {[lindex [dict get $report codes] 14] - 1087.5}
} 373.5

harness::case timing_track {
    list [dict get $report sample_fall] [dict get $report length]
} {2000 10000}

harness::case timing_cycles {
    list [dict get $report cycles] [dict get $report first_cycle] [dict get $report last_cycle]
} {12 {2200 2500} {8800 9100}}

harness::case timing_code_then_done {
    list [dict get $report code_time] [dict get $report done_time]
} {9200 9300}

harness::case group_order {
    dict get $report order
} {10 9 8 7 6 5 4 3 2 1 0}

harness::case group_moves_on_decision {
    set expected {}
    for {set step 0} {$step < 11} {incr step} {
        lappend expected [expr {2500 + 600 * $step}]
    }
    expr {[dict get $report moves] eq $expected}
} 1

# DIR is high where the decision was low
harness::case directions {
    dict get $report directions
} {0 1 0 0 1 1 0 0 1 0 1}

harness::case groups_back_to_vcm {
    dict get $report released
} 1

# The plates stay parked until the sampling switch holds the top plate
harness::case groups_held_into_track {
    dict get $report held
} 1

# A comparator stuck with both outputs low at the fourth decision counts as
# low (64 units less) and flags that conversion alone.
harness::case undecided_flagged {
    set codes [dict get $report codes]
    list [lrange [dict get $report flags] 14 16] [expr {[lindex $codes 15] - 1087.5}]
} {{0 1 0} 245.5}

harness::refuses logic_report_missing_model {
    logic_report tests/cases/absent.v
} {iverilog:*}

# Fault DR1 on a copy of the repository

proc copy_repository {} {
    set copy [file join [harness::temporary_folder] repository]
    file mkdir $copy
    foreach file [split [string trim [exec git ls-files -co --exclude-standard]] \n] {
        if {![file isfile $file]} {
            continue
        }
        file mkdir [file join $copy [file dirname $file]]
        file copy $file [file join $copy $file]
    }
    return $copy
}

proc apply_fault {copy patch} {
    if {![file readable $patch]} {
        error "no fault patch at $patch"
    }
    set patch [file normalize $patch]
    if {[catch {exec patch -p1 --batch --forward -d $copy -i $patch 2>@1} message]} {
        error "the fault patch does not apply: [string trim $message]"
    }
}

set fault tests/faults/unit_512_both.patch

harness::case fault_marked {
    string match "Deliberate test bug*" [lindex [split [read_text $fault] \n] 0]
} 1

# The patch changes one line, cdac_g10 of the sizes table, from 512 to 511.
harness::case fault_changes_one_size {
    set removed [regexp -all -line -inline {^-\.param.*$} [read_text $fault]]
    set added [regexp -all -line -inline {^\+\.param.*$} [read_text $fault]]
    set files [regexp -all -line -inline {^\+\+\+ \S+} [read_text $fault]]
    list $files [llength $removed] [llength $added] \
        [regexp {^-\.param cdac_g10 += 512 } [lindex $removed 0]] \
        [regexp {^\+\.param cdac_g10 += 511 } [lindex $added 0]]
} {{{+++ b/sizing/sar_front.sizes}} 1 1 1 1}

harness::case fault_leaves_decoder {
    set copy [copy_repository]
    apply_fault $copy $fault
    set before [table::get [table::read sizing/sar_front.sizes] cdac_g10]
    set after [table::get [table::read [file join $copy sizing sar_front.sizes]] cdac_g10]
    set copy_report [logic_report [file join $copy benches sar_logic.v]]
    list $before $after [lrange [weights_of $copy_report] 0 10]
} [list 512 511 $nominal]

harness::refuses fault_stale {
    apply_fault [copy_repository] tests/cases/sar_logic_stale.patch
} {the fault patch does not apply:*}

harness::refuses fault_missing {
    apply_fault [copy_repository] tests/faults/absent.patch
} {no fault patch at tests/faults/absent.patch}

# Smoke deck on the behavioural stand-in

# The smoke deck as signoff runs it: $ROOT replaced, includes read in, the
# stand-in read in place of the sizes table, the corner's header around it,
# and the logic's .vvp copied into the run folder (ngspice lowers the case
# of a path in sim_args).
proc inline {file replacements} {
    global root
    set lines {}
    foreach line [split [string map [list {${ROOT}} $root {$ROOT} $root] [read_text $file]] \n] {
        if {[regexp -nocase {^\.include\s+['"]?([^'"\s]+)} $line -> path]} {
            if {[dict exists $replacements $path]} {
                set path [dict get $replacements $path]
            }
            lappend lines {*}[inline $path $replacements]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc standin_run {vvp {params {}}} {
    global root
    set folder [file normalize [harness::temporary_folder]]
    set replacements [dict create $root/sizing/sar_front.sizes $root/tests/cases/sar_logic_standin.spice]
    set body [lrange [inline benches/smoke_sar_front.sp $replacements] 1 end]
    set body [lsearch -all -inline -not -regexp $body {^\.end\s*$}]
    set body [regsub -all {sim_args=\["[^"]*"\]} [join $body \n] {sim_args=["sar_logic.vvp"]}]
    # ngspice may wait for ever on a logic thread whose model fails to load,
    # even when the file is missing and it has said so, so vvp loads the
    # model on its own first.
    if {![file exists $vvp]} {
        error "vvp: no model file at $vvp"
    }
    if {[catch {exec vvp -n $vvp </dev/null 2>@1} message]} {
        error "vvp: [string trim $message]"
    }
    file copy $vvp $folder/sar_logic.vvp
    set lines [list "* smoke_sar_front on the stand-in" ".option seed=1" ".temp 27" $body ".param vdd=3.3"]
    foreach {name value} $params {
        lappend lines ".param $name=$value"
    }
    lappend lines .end
    write_text $folder/deck.sp [join $lines \n]\n
    write_text $folder/.spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

    set here [pwd]
    cd $folder
    # A model that loads but then hangs would stop the suite, so the run is
    # cut off after 300 s and counted as a failure.
    set status [catch {exec timeout 300 ngspice -b deck.sp 2>@1} output]
    cd $here
    write_text $folder/run.log $output
    if {$status && [lindex $::errorCode 0] eq "CHILDSTATUS" && [lindex $::errorCode 2] == 124} {
        error "ngspice did not finish in 300 s (log in $folder/run.log)"
    }

    foreach line [split $output \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\b|error:|syntax error|Unable to open|failed!|Timestep too small|aborted|Message: .*(failed to|cannot open|mismatched)} $line]} {
            error "ngspice: [string trim $line] (log in $folder/run.log)"
        }
    }
    if {$status} {
        error "ngspice stopped with an error (log in $folder/run.log)"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name [format %g $value]
        }
    }
    foreach name {code_neg code_zero code_pos undecided} {
        if {![dict exists $figures $name]} {
            error "ngspice printed no $name (log in $folder/run.log)"
        }
    }
    return $figures
}

proc standin_codes {figures} {
    lmap name {code_neg code_zero code_pos undecided} {dict get $figures $name}
}

# One unit moves the differential top plate by VREF*Cu/Ct, and the stand-in's
# parasitic is 5% of Ct: 3.3 V * 0.95 / 1088 = 2.8814 mV.
proc standin_step {} {
    set cu [deck_param tests/cases/sar_logic_standin.spice standin_cu]
    set share [deck_param tests/cases/sar_logic_standin.spice standin_parasitic]
    set ct [expr {1088 * $cu / (1 - $share)}]
    return [expr {3.3 * $cu / $ct}]
}

# The code lands on the half unit inside the unit step that holds the input.
proc expected_code {input} {
    expr {floor($input / [standin_step]) + 0.5}
}

set levels [lmap name {vin_neg vin_zero vin_pos} {deck_param benches/smoke_sar_front.sp $name}]

harness::case standin_step {
    format %.4f [expr {[standin_step] * 1e3}]
} 2.8814

# Expected: -3.0 V / 2.8814 mV = -1041.15, 1.4 mV / 2.8814 mV = 0.49 and
# 2.9 V / 2.8814 mV = 1006.44.
harness::case expected_codes {
    lmap level $levels {expected_code $level}
} {-1041.5 0.5 1006.5}

# A level within a tenth of a unit of a transition would make the expected
# code depend on the stand-in's numerical error.
harness::case levels_clear_of_transitions {
    lmap level $levels {
        set units [expr {$level / [standin_step]}]
        expr {abs($units - round($units)) > 0.1}
    }
} {1 1 1}

harness::case standin_codes {
    standin_codes [standin_run build/benches/sar_logic.vvp]
} [concat [lmap level $levels {expected_code $level}] 0]

# A silent comparator leaves every decision low and flags the conversion,
# at either end of the three that count. The dropped first one counts not.
harness::case standin_mute_first_kept {
    standin_codes [standin_run build/benches/sar_logic.vvp {standin_mute_start 10u standin_mute_end 20u}]
} {-1087.5 0.5 1006.5 1}

harness::case standin_mute_last_kept {
    standin_codes [standin_run build/benches/sar_logic.vvp {standin_mute_start 30u standin_mute_end 40u}]
} {-1041.5 0.5 -1087.5 1}

harness::case standin_mute_dropped {
    standin_codes [standin_run build/benches/sar_logic.vvp {standin_mute_start 0 standin_mute_end 10u}]
} {-1041.5 0.5 1006.5 0}

harness::refuses standin_missing_vvp {
    standin_run build/benches/absent.vvp
} {vvp: no model file at build/benches/absent.vvp}

harness::refuses standin_garbled_vvp {
    standin_run tests/cases/sar_logic_garbled.vvp
} {vvp: *sar_logic_garbled.vvp:1: syntax error*}

harness::done
