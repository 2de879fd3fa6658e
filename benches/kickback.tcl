source [file join [file dirname [info script]] decision.tcl]

namespace eval kickback {}

# Largest move of the differential top plate away from its held value, from
# the reading before CMPCLK rises to the same point of the next cycle.
proc kickback::peak {data rise cycle} {
    set start [expr {$rise - $decision::before}]
    set held [decision::held $data $start]
    set times [dict get $data time]
    set plates {}
    foreach positive [dict get $data v(xdut.vtop_p)] negative [dict get $data v(xdut.vtop_n)] {
        lappend plates [expr {$positive - $negative}]
    }
    lassign [measure::extremes $times $plates $start [expr {$start + $cycle}]] least greatest
    return [measure::greatest [list [expr {$greatest - $held}] [expr {$held - $least}]]]
}

# Kickback figures in LSB. The conversions hold +0.5 LSB and -0.5 LSB with
# one decision each, and the positive end and the negative end with two.
proc kickback::figures {data vdd lsb cycle} {
    set cycles [decision::cycles $data $vdd]
    if {[llength $cycles] != 6} {
        error "kickback: expected six CMPCLK pulses, found [llength $cycles]"
    }
    set figures [dict create]
    set notes {}
    foreach index {0 1} name {pos neg} sign {+ -} expected {outp outn} {
        set rise [lindex $cycles $index 0]
        dict set figures held_${name}_lsb [expr {[decision::held $data [expr {$rise - $decision::before}]] / $lsb}]
        dict set figures peak_${name}_lsb [expr {[peak $data $rise $cycle] / $lsb}]
        set winner [dict get [decision::one $data $vdd {*}[lindex $cycles $index]] winner]
        if {$winner ne $expected} {
            lappend notes "the decision at ${sign}0.5 LSB gave $winner, not $expected"
        }
    }
    foreach index {2 4} name {pos neg} {
        set first [expr {[lindex $cycles $index 0] - $decision::before}]
        set second [expr {[lindex $cycles [expr {$index + 1}] 0] - $decision::before}]
        set held [decision::held $data $first]
        dict set figures full_${name}_v $held
        dict set figures peak_full_${name}_lsb [expr {[peak $data [lindex $cycles $index 0] $cycle] / $lsb}]
        dict set figures left_${name}_lsb [expr {abs([decision::held $data $second] - $held) / $lsb}]
    }
    set parts {}
    foreach name {peak_pos_lsb peak_neg_lsb left_pos_lsb left_neg_lsb} {
        lappend parts [dict get $figures $name]
    }
    dict set figures kick_lsb [measure::greatest $parts]
    return [list $figures $notes]
}

proc kickback::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "kickback: SIGNOFF_DIR is not set, run this after the deck under signoff"
    }
    set sizes [table::read sizing/sar_front.sizes]
    set data [measure::read_columns [file join $env(SIGNOFF_DIR) kickback.data] \
        {v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)}]
    set vdd [lindex [dict get $data v(vdd)] 0]
    lassign [figures $data $vdd [table::get $sizes lsb] [table::get $sizes t_cycle]] figures notes
    foreach note $notes {
        puts "kickback: $note"
    }

    # The sizing's second simulation of the case at +0.5 LSB, the comparator
    # on two DAC sides without the sampling switches
    if {![info exists env(SIGNOFF_CORNER)]} {
        error "kickback: SIGNOFF_CORNER is not set, run this after the deck under signoff"
    }
    set model [table::get $sizes cmp_kick_lsb_$env(SIGNOFF_CORNER)]
    dict set figures model_lsb $model
    set peak [measure::greatest [list [dict get $figures peak_pos_lsb] [dict get $figures peak_neg_lsb]]]
    dict set figures model_ratio [expr {$peak / $model}]

    measure::print $figures
}

measure::run_script [info script] kickback::main
