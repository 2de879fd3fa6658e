source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. rows.tcl]
source [file join [file dirname [info script]] .. builds.tcl]
source blocks/comparator.tcl

set tables [harness::temporary_folder]

# Sizes the layout can't draw
refuses_clean comparator::build "tail ratio not whole" [table_setting $tables cmp_tail_ratio 6.5] \
    "comparator: cmp_tail_ratio = 6.5 is not a whole number*"
refuses_clean comparator::build "tail ratio zero" [table_setting $tables cmp_tail_ratio 0] \
    "comparator: cmp_tail_ratio = 0 is not a whole number*"
refuses_clean comparator::build "pair of one finger" [table_setting $tables cmp_pair_fingers 1 cmp_pair_w 1] \
    "comparator: cmp_pair_fingers = 1, the pair is drawn in AABB order, which needs an even number of fingers"
refuses_clean comparator::build "pair of three fingers" [table_setting $tables cmp_pair_fingers 3 cmp_pair_w 3] \
    "comparator: cmp_pair_fingers = 3, the pair is drawn in AABB order, which needs an even number of fingers"
refuses_clean comparator::build "pair fingers not whole" [table_setting $tables cmp_pair_fingers 2.5 cmp_pair_w 2.5] \
    "comparator: cmp_pair_fingers = 2.5, the pair is drawn in AABB order, which needs an even number of fingers"
refuses_clean comparator::build "pair wider than its fingers" [table_setting $tables cmp_pair_w 3] \
    "comparator: cmp_pair_w = 3 is not cmp_pair_fingers = 2 fingers of cmp_nfinger_w = 1"
refuses_clean comparator::build "finger with no leaf" [table_setting $tables cmp_nfinger_l 0.5] \
    "*finger leaf hvn_1p0x0p5 is not drawn*"
refuses_clean comparator::build "drawn finger of another size" [table_setting $tables cmp_nfinger_w 2 cmp_nfinger_l 0.5] \
    "comparator: the layout is drawn for 1.0/0.6 um fingers, the sizes table asks for hvn_2p0x0p5"
refuses_clean comparator::build "PMOS finger of another size" [table_setting $tables cmp_pfinger_w 2 cmp_pfinger_l 0.5] \
    "comparator: the layout is drawn for 1.0/0.6 um fingers, the sizes table asks for hvp_2p0x0p5"
refuses_clean comparator::build "capacitor under the MIM minimum" [table_setting $tables cmp_cint_side 1.0] \
    "*a MIM of 1.000 x 1.000 um is under the minimum*"
refuses_clean comparator::build "capacitor off grid" [table_setting $tables cmp_cint_side 5.951] \
    "*-w*5.951*"

# Tables that can't be read
refuses_clean comparator::build "table without the capacitor side" [table_with $tables short.sizes {^\.param cmp_cint_side +=.*$} ""] \
    "comparator: the sizes table gives no cmp_cint_side"
refuses_clean comparator::build "garbled table" [table_with $tables garbled.sizes {^\.param cmp_cint_side +=.*$} ".param cmp_cint_side 5.95"] \
    "table::read: * is not a .param line*"
refuses_clean comparator::build "missing table" [file join $tables nothing.sizes] "*nothing.sizes*"

# The drawn block
set output [harness::temporary_folder]
comparator::build $output [file join $output comparator.gds]
set block [read_mag [file join $output comparator.mag]]
harness::case "ports in order" {
    lmap port [dict get $block ports] {lindex $port 1}
} {INP INN CLK OUTP OUTN IBIAS VDD VSS}
harness::case "cells written" {
    files_in $output
} {cmp_cint.mag cmp_clock.mag cmp_clock_ring.mag cmp_mirror.mag cmp_mirror_ring.mag cmp_pair.mag cmp_pair_ring.mag comparator.gds comparator.mag}

# The tail ratio reaches the mirror
proc mirror_fingers {table} {
    set output [harness::temporary_folder]
    comparator::build $output [file join $output comparator.gds] $table
    set count 0
    foreach use [dict get [read_mag [file join $output cmp_mirror.mag]] uses] {
        if {[string match hvn_* [dict get $use cell]]} {
            incr count
        }
    }
    return $count
}
harness::case "mirror of the table's ratio" {mirror_fingers ""} 9
harness::case "mirror of a ratio of 4" {mirror_fingers [table_setting $tables cmp_tail_ratio 4]} 7

# The pair's fingers from the left, by device. A flipped finger has its
# origin on its right edge.
proc pair_order {table} {
    set output [harness::temporary_folder]
    comparator::build $output [file join $output comparator.gds] $table
    set fingers {}
    foreach use [dict get [read_mag [file join $output cmp_pair.mag]] uses] {
        if {[string match hvn_* [dict get $use cell]]} {
            set centre [expr {[dict get $use x] + [dict get $use sign] * 0.49}]
            lappend fingers [list $centre [lindex [split [dict get $use name] _] 0]]
        }
    }
    return [lmap finger [lsort -real -index 0 $fingers] {lindex $finger 1}]
}
harness::case "pair of the table's fingers" {pair_order ""} {dummy A A B B dummy}
harness::case "pair of four fingers" {pair_order [table_setting $tables cmp_pair_fingers 4 cmp_pair_w 4]} \
    {dummy A A B B A A B B dummy}

# Both rows hold every finger of the schematic outside the rings
harness::case "fingers in the rows" {
    set counts [dict create hvn 0 hvp 0]
    foreach use [dict get $block uses] {
        set device [string range [dict get $use cell] 0 2]
        if {[dict exists $counts $device]} {
            dict incr counts $device
        }
    }
    dict values $counts
} {15 11}

harness::done
quit -noprompt
