source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. readback.tcl]
package require fietile

proc files_in {folder} {
    lsort [glob -nocomplain -tails -directory $folder *]
}

proc files_added {folder before} {
    set added {}
    foreach file [files_in $folder] {
        if {$file ni $before} {
            lappend added $file
        }
    }
    return $added
}

# Everything that the cell holds, as Magic writes its selection. The
# subcells are expanded first, as fie::shield leaves them, so that their
# paint is always part of the selection.
proc cell_contents {cell} {
    global scratch
    load $cell
    select top cell
    expand
    select area
    set file [file join $scratch contents]
    select save $file
    select clear
    set lines [lsearch -all -inline -not -regexp [mag_lines $file.mag] {^timestamp }]
    file delete $file.mag
    return $lines
}

proc layout_check {args} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set channel [open |[list $::env(PYTHON_EXE) checks/layout {*}$args 2>@1] r]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    return [list $code {*}[split [string trimright $output \n] \n]]
}

proc write_tags {file tags} {
    set channel [open $file w]
    puts $channel [join $tags \n]
    close $channel
    return $file
}

# A route of 10 x 0.2 um on layer, labelled net near its left end.
proc route_cell {name layer net} {
    fie::new_cell $name
    box 0 0 10um 0.2um
    paint $layer
    box 2um 0 2.2um 0.2um
    label $net c $layer
    return $name
}

set scratch [harness::temporary_folder]
set folder [harness::temporary_folder]
set gds [harness::temporary_folder]

# Over the route

route_cell over_demo metal4 B10

harness::case over {
    set before [files_in $folder]
    set result [fie::shield B10 -layer metal5 -over metal4 -cell over_demo -dir $folder]
    list $result [files_added $folder $before]
} {{over_demo {B10 shield metal5 metal4}} over_demo.mag}

set mag [mag_read $folder/over_demo.mag]

# The kit's layer names in any case draw the same shield.
route_cell kit_names metal4 B10
harness::case kit_layer_names {
    fie::shield B10 -layer METAL5 -over Metal4 -cell kit_names -dir $folder
    rects_on [mag_read $folder/kit_names.mag] metal5
} {{0.000 0.000 10.000 0.200}}

route_cell top_names metal4 B10
harness::case kit_layer_names_top {
    fie::shield B10 -layer TopMetal1 -over metal4 -cell top_names -dir $folder
} {top_names {B10 shield metal6 metal4}}

harness::case over/layer {
    rects_on $mag metal5
} {{0.000 0.000 10.000 0.200}}

harness::case over/cover {
    cover {0 0 10 0.2} [rects_on $mag metal5]
} 1.000

harness::case over/route_kept {
    list [rects_on $mag metal4] [labels_on $mag metal4]
} {{{0.000 0.000 10.000 0.200}} {{B10 metal4 0 0}}}

harness::case over/ground_port {
    labels_on $mag metal5
} {{VSS metal5 0 1}}

harness::case over/tag {
    labels_on $mag difffill
} {{B10 difffill 1 0}}

harness::case over/layout_check {
    fie::write_gds over_demo $gds/over_demo.gds
    layout_check $gds/over_demo.gds [write_tags $gds/over.tags [list "B10 shield metal5 metal4"]]
} {0 {shield B10 metal5 metal4: cover 100.0%} {LAYOUT PASS}}

# The tag list kept and the shield left out, as when a block drops its
# fie::shield call.
harness::case over/layout_check_unshielded {
    route_cell bare metal4 B10
    fie::write_gds bare $gds/bare.gds
    layout_check $gds/bare.gds $gds/over.tags
} {1 {shield B10 metal5 metal4: cover 0.0% is under the limit of 95%} {LAYOUT FAIL}}

# Under the route, in the cell being edited, grounded on AGND

route_cell under_demo metal4 B10

harness::case under_edited_cell {
    load under_demo
    fie::shield B10 -layer metal3 -over metal4 -net AGND -dir $folder
} {under_demo {B10 shield metal3 metal4}}

set mag [mag_read $folder/under_demo.mag]

harness::case under_edited_cell/shape {
    list [rects_on $mag metal3] [labels_on $mag metal3]
} {{{0.000 0.000 10.000 0.200}} {{AGND metal3 0 1}}}

# TopMetal1 over a route of minimum width is its own minimum width of
# 1.64 um wide, and ends with the route.
route_cell top_demo metal4 B10

harness::case top_metal {
    fie::shield B10 -layer metal6 -over metal4 -cell top_demo -dir $folder
    rects_on [mag_read $folder/top_demo.mag] metal6
} {{0.000 -0.720 10.000 0.920}}

# A route in two legs 2.0 um apart, whose TopMetal1 shields would stand
# 0.56 um apart and are joined instead.
harness::case over_hairpin {
    fie::new_cell hairpin
    box 0 0 10um 0.2um
    paint metal4
    box 0 2.2um 10um 2.4um
    paint metal4
    box 9.8um 0 10um 2.4um
    paint metal4
    box 2um 0 2.2um 0.2um
    label B10 c metal4
    fie::shield B10 -layer metal6 -over metal4 -dir $folder
    fie::write_gds hairpin $gds/hairpin.gds
    list [rects_on [mag_read $folder/hairpin.mag] metal6] \
        [lrange [layout_check $gds/hairpin.gds [write_tags $gds/hairpin.tags [list "B10 shield metal6 metal4"]]] 0 1]
} {{{0.000 -0.720 10.000 0.200} {0.000 0.200 10.720 2.200} {0.000 2.200 10.000 3.120}} {0 {shield B10 metal6 metal4: cover 100.0%}}}

# A route drawn in a subcell and shielded in its parent. The tag and the
# ground label go to the parent.
harness::case over_subcell_route {
    route_cell wire metal4 B10
    fie::new_cell holder
    box 0 0 0 0
    getcell wire child 0 0 parent 0 0
    fie::shield B10 -layer metal5 -over metal4 -dir $folder
    set mag [mag_read $folder/holder.mag]
    list [rects_on $mag metal5] [labels_on $mag metal5] [labels_on $mag difffill]
} {{{0.000 0.000 10.000 0.200}} {{VSS metal5 0 1}} {{B10 difffill 1 0}}}

# Beside the route

route_cell beside_demo metal3 B9

harness::case beside {
    fie::shield B9 -layer metal3 -over metal3 -cell beside_demo -dir $folder
} {beside_demo {B9 shield metal3 metal3}}

set mag [mag_read $folder/beside_demo.mag]

harness::case beside/strips {
    rects_on $mag metal3
} {{0.000 -0.410 10.000 -0.210} {0.000 0.000 10.000 0.200} {0.000 0.410 10.000 0.610}}

harness::case beside/ground_ports {
    labels_on $mag metal3
} {{B9 metal3 0 0} {VSS metal3 0 1} {VSS metal3 0 1}}

harness::case beside/tag {
    labels_on $mag difffill
} {{B9 difffill 1 0}}

harness::case beside/layout_check {
    fie::write_gds beside_demo $gds/beside_demo.gds
    layout_check $gds/beside_demo.gds [write_tags $gds/beside.tags [list "B9 shield metal3 metal3"]]
} {0 {shield B9 metal3 metal3: cover 98.8%} {LAYOUT PASS}}

# A via in the middle of a straight run splits it into three tiles, and
# the strips still run its whole length.
harness::case beside_via_in_run {
    fie::new_cell via_run
    box 0 0 0.2um 10um
    paint metal3
    box -0.3um 4.9um 0.5um 5.1um
    paint metal2
    box 0 4.9um 0.2um 5.1um
    paint via2
    box 0 2um 0.2um 2.2um
    label B8 c metal3
    fie::shield B8 -layer metal3 -over metal3 -dir $folder
    rects_on [mag_read $folder/via_run.mag] metal3
} {{-0.410 0.000 -0.210 10.000} {0.000 0.000 0.200 4.900} {0.410 0.000 0.610 10.000} {0.000 5.100 0.200 10.000}}

# An L-shaped route. The strips inside the L stop the spacing short of
# the other leg, and only the two ends of the route are left open.
harness::case beside_corner {
    fie::new_cell corner
    box 0 0 10um 0.2um
    paint metal2
    box 0 0 0.2um 6um
    paint metal2
    box 5um 0 5.2um 0.2um
    label B7 c metal2
    fie::shield B7 -layer metal2 -over metal2 -dir $folder
    fie::write_gds corner $gds/corner.gds
    layout_check $gds/corner.gds [write_tags $gds/corner.tags [list "B7 shield metal2 metal2"]]
} {0 {shield B7 metal2 metal2: cover 99.2%} {LAYOUT PASS}}

# Known weaknesses of the form beside the route

harness::miss beside_end_pad "beside a pad wider than its wire the strips fall under the minimum area\
        and are dropped, which leaves 6% of the outline of a 10 um route open" {
    fie::new_cell padded
    box 0 0 10um 0.2um
    paint metal2
    box 9.6um -0.1um 10um 0.3um
    paint metal2
    box 2um 0 2.2um 0.2um
    label B6 c metal2
    fie::shield B6 -layer metal2 -over metal2 -dir $folder
    fie::write_gds padded $gds/padded.gds
    lindex [layout_check $gds/padded.gds [write_tags $gds/padded.tags [list "B6 shield metal2 metal2"]]] 0
} 0

harness::miss beside_short_route "the strips run along the long sides only, and the open ends of a route\
        1 um long are 10% of its outline" {
    fie::new_cell stub
    box 0 0 1um 0.2um
    paint metal2
    box 0.2um 0 0.4um 0.2um
    label B2 c metal2
    fie::shield B2 -layer metal2 -over metal2 -dir $folder
    fie::write_gds stub $gds/stub.gds
    lindex [layout_check $gds/stub.gds [write_tags $gds/stub.tags [list "B2 shield metal2 metal2"]]] 0
} 0

# Refusals

set empty [harness::temporary_folder]

route_cell source metal4 B10

proc refuses_cleanly {name cell body pattern} {
    global empty
    set before [cell_contents $cell]
    harness::refuses $name $body $pattern
    harness::case $name/nothing_written {files_in $empty} {}
    harness::case $name/cell_unchanged {
        expr {[cell_contents $cell] eq $before}
    } 1
}

refuses_cleanly unknown_option source {
    fie::shield B10 -layer metal5 -over metal4 -cell source -size 2 -dir $empty
} {fie::shield: unknown option "-size", expected one of -cell, -dir, -kit, -layer, -net, -over}

refuses_cleanly missing_value_at_end source {
    fie::shield B10 -layer metal5 -cell source -dir $empty -over
} {fie::shield: option -over needs a value}

refuses_cleanly missing_value_before_option source {
    fie::shield B10 -layer -over metal4 -cell source -dir $empty
} {fie::shield: option -layer needs a value}

refuses_cleanly layer_required source {
    fie::shield B10 -over metal4 -cell source -dir $empty
} {fie::shield: option -layer is required}

refuses_cleanly over_required source {
    fie::shield B10 -layer metal5 -cell source -dir $empty
} {fie::shield: option -over is required}

refuses_cleanly layer_poly source {
    fie::shield B10 -layer poly -over metal4 -cell source -dir $empty
} {fie::shield: -layer wants one of Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, TopMetal2 or Magic's metal1 to metal7, got "poly"}

refuses_cleanly over_metal8 source {
    fie::shield B10 -layer metal5 -over metal8 -cell source -dir $empty
} {fie::shield: -over wants one of Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, TopMetal2 or Magic's metal1 to metal7, got "metal8"}

refuses_cleanly over_topmetal3 source {
    fie::shield B10 -layer metal5 -over TopMetal3 -cell source -dir $empty
} {fie::shield: -over wants one of Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, TopMetal2 or Magic's metal1 to metal7, got "TopMetal3"}

refuses_cleanly kit_nokit source {
    fie::shield B10 -layer metal5 -over metal4 -cell source -kit nokit -dir $empty
} {fie::shield: kit "nokit" is not supported, fietile draws for ihp-sg13g2 only}

refuses_cleanly net_missing source {
    fie::shield -layer metal5 -over metal4 -cell source -dir $empty
} {fie::shield: the net wants letters, digits and _ only, got "-layer"}

refuses_cleanly ground_garbled source {
    fie::shield B10 -layer metal5 -over metal4 -cell source -net {V SS} -dir $empty
} {fie::shield: -net wants letters, digits and _ only, got "V SS"}

refuses_cleanly ground_is_net source {
    fie::shield B10 -layer metal5 -over metal4 -cell source -net B10 -dir $empty
} {fie::shield: -net B10 is the shielded net itself}

refuses_cleanly no_cell_loaded source {
    load
    fie::shield B10 -layer metal5 -over metal4 -dir $empty
} {fie::shield: option -cell is required}

refuses_cleanly cell_not_drawn source {
    fie::shield B10 -layer metal5 -over metal4 -cell absent -dir $empty
} {fie::shield: -cell absent is not drawn yet}

refuses_cleanly folder_missing source {
    fie::shield B10 -layer metal5 -over metal4 -cell source -dir [file join $empty absent]
} "fie::shield: -dir wants a writable folder, got \"[file join $empty absent]\""

refuses_cleanly label_on_other_layer source {
    fie::shield B10 -layer metal5 -over metal3 -cell source -dir $empty
} {fie::shield: -over metal3 has no shape labelled B10 in cell source}

refuses_cleanly net_absent source {
    fie::shield B11 -layer metal5 -over metal4 -cell source -dir $empty
} {fie::shield: -over metal4 has no shape labelled B11 in cell source}

refuses_cleanly beside_top_metal source {
    fie::shield B10 -layer metal6 -over metal6 -cell source -dir $empty
} {fie::shield: -layer metal6 equals -over, and a shield beside its route is drawn on metal1, metal2, metal3, metal4, metal5 only}

route_cell crossed metal4 B10
box 5um -1um 5.2um 1um
paint metal5
label CLK c metal5

refuses_cleanly short_to_other_net crossed {
    fie::shield B10 -layer metal5 -over metal4 -cell crossed -dir $empty
} {fie::shield: the shield on metal5 would short to CLK at 5.000 -1.000 5.200 1.000 um}

# The route's own Metal5, a pad on a Via4 at its right end
route_cell own_pad metal4 B10
box 9.8um 0 10um 0.2um
paint via4
box 9.6um -0.2um 10.2um 0.4um
paint metal5

refuses_cleanly short_to_own_pad own_pad {
    fie::shield B10 -layer metal5 -over metal4 -cell own_pad -dir $empty
} {fie::shield: the shield on metal5 would short to B10 at *}

route_cell crossed_sub metal4 B10
fie::new_cell strap
box 5um -1um 5.2um 1um
paint metal5
label CLK c metal5
load crossed_sub
box 0 0 0 0
getcell strap child 0 0 parent 0 0

refuses_cleanly short_in_subcell crossed_sub {
    fie::shield B10 -layer metal5 -over metal4 -cell crossed_sub -dir $empty
} {fie::shield: the shield on metal5 would short to strap_0/CLK at 5.000 -1.000 5.200 1.000 um}

route_cell crowded metal4 B10
box 0 0.35um 10um 0.55um
paint metal5
label CLK c metal5

refuses_cleanly crowded crowded {
    fie::shield B10 -layer metal5 -over metal4 -cell crowded -dir $empty
} {fie::shield: the shield on metal5 would break Magic's rules in cell crowded, not drawn: *(M5.b)*}

harness::done
quit -noprompt
