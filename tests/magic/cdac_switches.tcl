source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. rows.tcl]
source blocks/cdac.tcl

addpath [file join $root build leaf]
set sizes [table::read sizing/sar_front.sizes]

# The switch subcircuit of the schematic: its ports, and how many fingers
# of each finger leaf it holds, a device with m= counting m
proc schematic_switches {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set ports {}
    set fingers [dict create]
    set inside 0
    foreach line $lines {
        if {[regexp {^\.subckt cdac_switches (.*)$} $line -> names]} {
            set ports $names
            set inside 1
        } elseif {$inside && [string match .ends* $line]} {
            break
        } elseif {$inside && [regexp {^X\S+ \S+ \S+ \S+ \S+ sg13_hv_(n|p)mos w=(\S+)u l=(\S+)u} $line -> type w l]} {
            set count 1
            regexp { m=(\d+)$} $line -> count
            dict incr fingers [fie::finger_name hv$type $w $l] $count
        }
    }
    return [list $ports $fingers]
}

proc drawn_fingers {uses} {
    set fingers [dict create]
    foreach use $uses {
        set cell [dict get $use cell]
        if {[regexp {^hv[np]_[0-9p]+x[0-9p]+$} $cell]} {
            dict incr fingers $cell
        }
    }
    return $fingers
}

proc sorted {dictionary} {
    set pairs {}
    dict for {key value} $dictionary {
        lappend pairs [list $key $value]
    }
    return [lsort -index 0 $pairs]
}

# The bank from the committed sizes table, against the schematic
set output [harness::temporary_folder]
cdac_switches::draw cdac_switches $output $sizes $cdac_block::groups
set bank [read_mag [file join $output cdac_switches.mag]]
lassign [schematic_switches netlist/cdac.spice] ports fingers
harness::case ports_in_schematic_order {
    lmap port [dict get $bank ports] {lindex $port 1}
} $ports
harness::case fingers_as_in_schematic {
    sorted [drawn_fingers [dict get $bank uses]]
} [sorted $fingers]

# Sizes the bank can't draw
harness::refuses no_turn_off_count {
    cdac_switches::draw cdac_switches $output [dict remove $sizes cdac_off_nf3] $cdac_block::groups
} "cdac: the sizes table gives no cdac_off_nf3"
harness::refuses vcm_gate_count_not_whole {
    cdac_switches::draw cdac_switches $output [dict replace $sizes cdac_vcm_nf10 1.5] $cdac_block::groups
} "cdac: cdac_vcm_nf10 = 1.5 is not a whole number*"
harness::refuses long_device_without_leaf {
    cdac_switches::draw cdac_switches $output [dict replace $sizes cdac_edge_l 10] $cdac_block::groups
} "*finger leaf hvn_1p0x10p0 is not drawn*"

harness::done
quit -noprompt
