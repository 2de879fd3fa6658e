source [file join [file dirname [info script]] decision.tcl]

namespace eval offset {}

# The deck's count of decisions, from its .param line
proc offset::deck_steps {path} {
    if {![file isfile $path]} {
        error "offset: no deck at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^\.param steps = (\S+)$} $text]
    if {[llength $found] != 2} {
        error "offset: $path holds [expr {[llength $found] / 2}] lines .param steps, expected one"
    }
    set steps [lindex $found 1]
    if {![string is integer -strict $steps] || $steps < 2} {
        error "offset: the deck's steps is not a whole number of at least two: $steps"
    }
    return $steps
}

# The held differential and the winner of each decision
proc offset::steps {data vdd} {
    set results {}
    foreach cycle [decision::cycles $data $vdd] {
        set result [decision::one $data $vdd {*}$cycle]
        lappend results [list [dict get $result held] [dict get $result winner]]
    }
    return $results
}

# Offset and bracket width from the steps' held differentials and winners.
# The offset is the held differential at which the decision flips from OUTN
# to OUTP, the midpoint of the closest OUTN and OUTP steps.
proc offset::bracket {steps} {
    if {[catch {llength $steps}] || [llength $steps] == 0} {
        error "offset: no steps"
    }
    set below {}
    set above {}
    set index 0
    foreach step $steps {
        if {[catch {llength $step}] || [llength $step] != 2} {
            error "offset: step $index is not a held differential and a winner: $step"
        }
        lassign $step held winner
        set held [measure::scalar offset "the held differential of step $index" $held]
        switch -- $winner {
            outp {lappend above $held}
            outn {lappend below $held}
            none {error "offset: no decision at step $index, held at $held V"}
            default {error "offset: step $index has an unknown winner: $winner"}
        }
        incr index
    }
    if {[llength $above] == 0} {
        error "offset: OUTN won every step, so the offset lies above the search range"
    }
    if {[llength $below] == 0} {
        error "offset: OUTP won every step, so the offset lies below the search range"
    }
    set high [measure::least $above]
    set low [measure::greatest $below]
    if {$low >= $high} {
        error "offset: OUTN won at $low V and OUTP at $high V, so the decision does not flip once"
    }
    return [list [expr {($low + $high) / 2.0}] [expr {$high - $low}]]
}

# Step lines and figures of a run folder
proc offset::figures {folder lsb steps} {
    set data [measure::read_columns [file join $folder offset.data] \
        {v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)}]
    set results [offset::steps $data [lindex [dict get $data v(vdd)] 0]]
    if {[llength $results] != $steps} {
        error "offset: expected $steps decisions, found [llength $results]"
    }
    set lines {}
    set index 1
    foreach result $results {
        lassign $result held winner
        lappend lines [format "offset: step %d held %.1f uV, %s" $index [expr {$held * 1e6}] $winner]
        incr index
    }
    lassign [bracket $results] offset width
    set figures [dict create offset_uv [expr {$offset * 1e6}] offset_lsb [expr {$offset / $lsb}] \
        resolution_uv [expr {$width * 1e6}]]
    return [list $lines $figures]
}

proc offset::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "offset: SIGNOFF_DIR is not set, run this after the deck under signoff"
    }
    set lsb [table::get [table::read sizing/sar_front.sizes] lsb]
    set steps [deck_steps benches/offset.sp]
    lassign [figures $env(SIGNOFF_DIR) $lsb $steps] lines figures
    puts [join $lines \n]
    measure::print $figures
}

measure::run_script [info script] offset::main
