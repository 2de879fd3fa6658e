source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. rows.tcl]
source [file join [file dirname [info script]] .. builds.tcl]
source blocks/bootsw.tcl

# Fingers of each leaf placed in a drawn cell and the cells it places
proc fingers_in {file} {
    set counts [dict create]
    foreach use [dict get [read_mag $file] uses] {
        dict incr counts [dict get $use cell]
    }
    return $counts
}

set tables [harness::temporary_folder]

# Sizes the layout can't draw
refuses_clean bootsw::build "input of two fingers" [table_setting $tables bs_input_fingers 2 bs_input_w 2e-06] \
    "bootsw: bs_input_fingers = 2, the layout joins XMinput's source to XMdischarge past the strap's end, which takes one finger"
refuses_clean bootsw::build "fingers not whole" [table_setting $tables bs_bottom_fingers 7.5 bs_bottom_w 7.5e-06] \
    "bootsw: bs_bottom_fingers = 7.5 is not a whole number of at least 1"
refuses_clean bootsw::build "no fingers" [table_setting $tables bs_charge_fingers 0 bs_charge_w 0] \
    "bootsw: bs_charge_fingers = 0 is not a whole number of at least 1"
refuses_clean bootsw::build "width not its fingers" [table_setting $tables bs_switch_w 1.3e-05] \
    "bootsw: bs_switch_w = 1.3e-05 is not bs_switch_fingers = 12 fingers of bs_finger_width = 1e-06"

# XMdischarge, XMconnect and XMcharge drop onto the switch's strap, so each
# must end over it, and the plate well stands past XMdischarge.
refuses_clean bootsw::build "discharge past the strap" [table_setting $tables bs_discharge_fingers 13 bs_discharge_w 1.3e-05] \
    "bootsw: XMdischarge's 13 fingers reach past the switch's strap"
refuses_clean bootsw::build "connect past the strap" [table_setting $tables bs_discharge_fingers 11 bs_discharge_w 1.1e-05] \
    "bootsw: XMconnect's drain stands past the switch's strap"
refuses_clean bootsw::build "charge past the strap" [table_setting $tables bs_discharge_fingers 8 bs_discharge_w 8e-06] \
    "bootsw: a gate of XMcharge stands past the switch's strap"
harness::case "discharge of seven fingers" {
    set output [harness::temporary_folder]
    bootsw::build $output [file join $output bootsw.gds] [table_setting $tables bs_discharge_fingers 7 bs_discharge_w 7e-06]
    dict get [fingers_in [file join $output bs_switch.mag]] hvn_1p0x0p6
} 20
refuses_clean bootsw::build "finger with no leaf" [table_setting $tables bs_length 5e-07] \
    "*finger leaf hvn_1p0x0p5 is not drawn*"
refuses_clean bootsw::build "drawn finger of another size" [table_setting $tables bs_finger_width 2e-06 bs_length 5e-07] \
    "bootsw: the layout is drawn for 1.0/0.6 um fingers, the sizes table asks for hvn_2p0x0p5"
refuses_clean bootsw::build "plate under the MIM minimum" [table_setting $tables bs_cb_side 1e-06] \
    "*a MIM of 1.000 x 1.000 um is under the minimum*"
refuses_clean bootsw::build "plate off grid" [table_setting $tables bs_cb_side 6.451e-06] \
    "*-w*6.451*"

# Tables that can't be read
refuses_clean bootsw::build "table without the plate side" [table_with $tables short.sizes {^\.param bs_cb_side +=.*$} ""] \
    "bootsw: the sizes table gives no bs_cb_side"
refuses_clean bootsw::build "garbled table" [table_with $tables garbled.sizes {^\.param bs_cb_side +=.*$} ".param bs_cb_side 6.45e-06"] \
    "table::read: * is not a .param line*"
refuses_clean bootsw::build "missing table" [file join $tables nothing.sizes] "*nothing.sizes*"

# The drawn block
set output [harness::temporary_folder]
bootsw::build $output [file join $output bootsw.gds]
set block [read_mag [file join $output bootsw.mag]]
harness::case "ports in order" {
    lmap port [dict get $block ports] {lindex $port 1}
} {VIN VOUT SAMPLE VDD VSS}
harness::case "port layers" {
    lmap port [dict get $block ports] {lindex $port 2}
} {metal2 metal2 metal3 metal1 metal1}

# VIN and VOUT leave at opposite edges.
harness::case "VIN left of VOUT" {
    lassign [lsearch -inline -index 1 [dict get $block ports] VIN] - - - vin_x
    lassign [lsearch -inline -index 1 [dict get $block ports] VOUT] - - - vout_x
    expr {$vin_x < $vout_x - 30}
} 1
harness::case "cells written" {
    files_in $output
} {bootsw.gds bootsw.mag bs_bottom.mag bs_bottom_ring.mag bs_cb.mag bs_edge.mag bs_late.mag bs_switch.mag bs_switch_ring.mag}

# Each ring of the tag list is placed in the block around its cell.
harness::case "rings placed" {
    set placed [dict keys [fingers_in [file join $output bootsw.mag]]]
    set tagged {}
    set channel [open blocks/bootsw.tags r]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2} {
            lappend tagged [lindex $line 0]
        }
    }
    close $channel
    list $tagged [lmap cell $tagged {expr {"${cell}_ring" in $placed}}] \
        [lmap cell $tagged {dict exists [fingers_in [file join $output ${cell}_ring.mag]] $cell}]
} {{bs_switch bs_bottom} {1 1} {1 1}}

# Every finger of the schematic is drawn: 35 NMOS and 23 PMOS.
harness::case "fingers of the schematic" {
    set counts [dict create]
    foreach cell {bootsw bs_switch bs_bottom} {
        dict for {leaf count} [fingers_in [file join $output $cell.mag]] {
            if {[string match hv* $leaf]} {
                dict incr counts $leaf $count
            }
        }
    }
    lsort -stride 2 $counts
} {hvn_1p0x0p6 35 hvp_1p0x0p6 23}

# The plate's side follows the table, down to a quarter of its area.
proc sizes_value {name} {
    set channel [open sizing/sar_front.sizes r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param $name +=\\s*(\\S+)" $text -> value]} {
        error "sizes_value: no $name in the sizes table"
    }
    return $value
}

proc plate_width {table} {
    set output [harness::temporary_folder]
    bootsw::build $output [file join $output bootsw.gds] $table
    lassign [dict get [read_mag [file join $output bs_cb.mag]] box] x1 - x2
    list [format %.3f [expr {$x2 - $x1}]] [file exists [file join $output bootsw.gds]]
}
# A leaf::cmim cell is the MIM plus 1.2 um on each axis.
set plate_side [sizes_value bs_cb_side]
set half_side [format %.4g [expr {$plate_side / 2.0}]]
harness::case "plate of the table" {plate_width ""} [list [format %.3f [expr {$plate_side * 1e6 + 1.2}]] 1]
harness::case "plate at half the side" {plate_width [table_setting $tables bs_cb_side $half_side]} \
    [list [format %.3f [expr {$half_side * 1e6 + 1.2}]] 1]

harness::done
quit -noprompt
