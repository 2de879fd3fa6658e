source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. sizing table.tcl]
source [file join [file dirname [info script]] .. sizing comparator.tcl]

namespace eval decision {
    # The held differential is read this long before CMPCLK crosses half
    # the supply, ahead of the clock edge's own feedthrough.
    variable before 5e-9
}

# Rising and falling half-supply crossings of CMPCLK, one pair a decision.
proc decision::cycles {data vdd} {
    foreach name {time v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)} {
        if {![dict exists $data $name]} {
            error "decision: the data has no column $name"
        }
    }
    set times [dict get $data time]
    set clock [dict get $data v(cmpclk)]
    set level [expr {$vdd / 2.0}]
    set end [lindex $times end]
    set cycles {}
    set from [lindex $times 0]
    while {[set rise [measure::crossing $times $clock $level rise $from $end]] ne ""} {
        set fall [measure::crossing $times $clock $level fall $rise $end]
        if {$fall eq ""} {
            error "decision: CMPCLK rises at $rise s and does not fall before the data ends"
        }
        lappend cycles [list $rise $fall]
        set from $fall
    }
    return $cycles
}

proc decision::held {data time} {
    set times [dict get $data time]
    return [expr {[measure::at $times [dict get $data v(xdut.vtop_p)] $time]
        - [measure::at $times [dict get $data v(xdut.vtop_n)] $time]}]
}

# One decision: the held differential and the first output to pass half the
# supply while CMPCLK is high, or none.
proc decision::one {data vdd rise fall} {
    variable before
    set times [dict get $data time]
    set level [expr {$vdd / 2.0}]
    set positive [measure::crossing $times [dict get $data v(outp)] $level rise $rise $fall]
    set negative [measure::crossing $times [dict get $data v(outn)] $level rise $rise $fall]
    if {$positive eq "" && $negative eq ""} {
        set winner none
        set delay ""
    } elseif {$negative eq "" || ($positive ne "" && $positive < $negative)} {
        set winner outp
        set delay [expr {$positive - $rise}]
    } else {
        set winner outn
        set delay [expr {$negative - $rise}]
    }
    return [dict create held [held $data [expr {$rise - $before}]] winner $winner delay $delay]
}

# Figures of the two decisions, the first at +0.5 LSB and the second at
# -0.5 LSB. A decision of the wrong sense or none gives no time, and then no
# tdec_ns either.
proc decision::figures {data vdd lsb} {
    set cycles [cycles $data $vdd]
    if {[llength $cycles] != 2} {
        error "decision: expected two CMPCLK pulses, found [llength $cycles]"
    }
    set figures [dict create]
    set notes {}
    set times {}
    foreach cycle $cycles name {pos neg} sign {+ -} expected {outp outn} {
        set result [one $data $vdd {*}$cycle]
        dict set figures held_${name}_lsb [expr {[dict get $result held] / $lsb}]
        set winner [dict get $result winner]
        if {$winner eq $expected} {
            set time [expr {[dict get $result delay] * 1e9}]
            dict set figures tdec_${name}_ns $time
            lappend times $time
        } elseif {$winner eq "none"} {
            lappend notes "no decision at ${sign}0.5 LSB while CMPCLK was high"
        } else {
            lappend notes "[string toupper $winner] won at ${sign}0.5 LSB, the wrong sense"
        }
    }
    if {[llength $times] == 2} {
        dict set figures tdec_ns [measure::greatest $times]
    }
    return [list $figures $notes]
}

# C·swing/(Itail/2) plus tau·ln(VDD/(gain·0.5 LSB)) from the sizes table,
# with the swing and gm/Id of this corner.
proc decision::model {sizes corner} {
    foreach name [list cmp_swing_$corner cmp_gm_id_$corner] {
        if {![dict exists $sizes $name]} {
            error "decision: the sizes table has no $name for corner $corner"
        }
    }
    set tail [expr {[table::get $sizes cmp_tail_ratio] * [table::get $sizes cmp_ibias]}]
    return [comparator::decision_time [table::get $sizes cmp_cint] [table::get $sizes cmp_swing_$corner] \
        $tail [table::get $sizes cmp_latch_tau] [table::get $sizes vdd] \
        [table::get $sizes cmp_gm_id_$corner] [expr {[table::get $sizes lsb] / 2.0}]]
}

proc decision::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "decision: $name is not set, run this after the deck under signoff"
        }
    }
    set sizes [table::read sizing/sar_front.sizes]
    set data [measure::read_columns [file join $env(SIGNOFF_DIR) decision.data] \
        {v(vdd) v(cmpclk) v(outp) v(outn) v(xdut.vtop_p) v(xdut.vtop_n)}]
    set vdd [lindex [dict get $data v(vdd)] 0]
    lassign [figures $data $vdd [table::get $sizes lsb]] figures notes
    foreach note $notes {
        puts "decision: $note"
    }
    if {[dict exists $figures tdec_ns]} {
        set model [expr {[model $sizes $env(SIGNOFF_CORNER)] * 1e9}]
        dict set figures model_ns $model
        dict set figures model_ratio [expr {[dict get $figures tdec_ns] / $model}]
    }
    measure::print $figures
}

measure::run_script [info script] decision::main
