source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. readback.tcl]
source leaf/draw.tcl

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

proc draw_leaves {folder names} {
    foreach name $names {
        set options [lassign [dict get $leaf::cells $name] draw]
        $draw $name {*}$options -dir $folder
    }
}

proc mag_ports {file} {
    set ports {}
    foreach line [mag_lines $file] {
        if {[regexp {^[rf]label \S+ .* (\S+)$} $line -> name]} {
            lappend ports $name
        }
    }
    return $ports
}

# A copy of a drawn .mag without the placement named instance.
proc drop_use {file instance copy} {
    set kept {}
    set skip 0
    foreach line [mag_lines $file] {
        if {[regexp {^use \S+\s+(\S+)$} $line -> name]} {
            set skip [expr {$name eq $instance}]
        } elseif {![regexp {^(timestamp|transform|box) } $line]} {
            set skip 0
        }
        if {!$skip} {
            lappend kept $line
        }
    }
    set channel [open $copy w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    return $copy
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

# Rings

set folder [harness::temporary_folder]
draw_leaves $folder {hvn_2p0x0p5 hvp_1p0x0p6 ptap_strip}

harness::refuses tap_not_drawn {
    fie::ring hvp_1p0x0p6 -type ntap -width 0.5 -dir $folder
} {fie::ring: the tap ntap_strip is not drawn, it is neither loaded nor on Magic's cell path (*)}

# A tap on Magic's path that no one has loaded is loaded by the ring.
set on_path [harness::temporary_folder]
draw_leaves $on_path {ntap_strip}
cellname delete ntap_strip
addpath $on_path

harness::case ptap_width_1 {
    set before [files_in $folder]
    set result [fie::ring hvn_2p0x0p5 -type ptap -width 0.5 -dir $folder]
    list $result [files_added $folder $before]
} {{hvn_2p0x0p5_ring {hvn_2p0x0p5 ptap}} hvn_2p0x0p5_ring.mag}

harness::case ptap_width_1/shape {
    ring_shape $folder/hvn_2p0x0p5_ring.mag ptap_strip [fixed_box hvn_2p0x0p5]
} {closed clear {0.560 1} {0.500 1} {0.560 1} {0.500 1}}

# The read-back sees a ring with one side tile or one corner tile taken out
# as open.
harness::case ptap_width_1/side_tile_dropped {
    set copy [drop_use $folder/hvn_2p0x0p5_ring.mag ptap_2_0 [harness::temporary_folder]/side.mag]
    lindex [ring_shape $copy ptap_strip [fixed_box hvn_2p0x0p5]] 0
} open

harness::case ptap_width_1/corner_tile_dropped {
    set copy [drop_use $folder/hvn_2p0x0p5_ring.mag ptap_0_0 [harness::temporary_folder]/corner.mag]
    lindex [ring_shape $copy ptap_strip [fixed_box hvn_2p0x0p5]] 0
} open

harness::case ptap_width_1/cell_at_origin {
    lrange [mag_uses $folder/hvn_2p0x0p5_ring.mag] end-3 end
} {hvn_2p0x0p5 {1 0 0 1} 0.000 0.000}

harness::case ptap_width_1/port {
    mag_ports $folder/hvn_2p0x0p5_ring.mag
} B

harness::case ntap_width_2_named {
    set loaded [cellname list exists ntap_strip]
    list $loaded [fie::ring hvp_1p0x0p6 -type ntap -width 1.0 -name hvp_guard -net VDD -dir $folder]
} {0 {hvp_guard {hvp_1p0x0p6 ntap}}}

harness::case ntap_width_2_named/shape {
    ring_shape $folder/hvp_guard.mag ntap_strip [fixed_box hvp_1p0x0p6]
} {closed clear {0.510 2} {0.500 2} {0.510 2} {0.500 2}}

harness::case ntap_width_2_named/port {
    mag_ports $folder/hvp_guard.mag
} VDD

# A cell with no abutment box is ringed around its bounding box. Its width
# of 0.995 um leaves a slack of one grid step, which goes to the right.
harness::case bounding_box_width_3 {
    fie::new_cell plain
    box 0 0 0.995um 1.2um
    paint metal2
    fie::ring plain -type ptap -width 1.5 -dir $folder
} {plain_ring {plain ptap}}

harness::case bounding_box_width_3/shape {
    ring_shape $folder/plain_ring.mag ptap_strip {0 0 0.995 1.2}
} {closed clear {0.500 3} {0.650 3} {0.505 3} {0.650 3}}

# Option errors

set empty [harness::temporary_folder]

proc refuses_cleanly {name body pattern} {
    global empty
    harness::refuses $name $body $pattern
    harness::case $name/nothing_written {files_in $empty} {}
}

refuses_cleanly unknown_option {
    fie::ring hvn_2p0x0p5 -type ptap -width 0.5 -size 2 -dir $empty
} {fie::ring: unknown option "-size", expected one of -dir, -kit, -name, -net, -type, -width}

refuses_cleanly missing_value_at_end {
    fie::ring hvn_2p0x0p5 -type ptap -dir $empty -width
} {fie::ring: option -width needs a value}

refuses_cleanly missing_value_before_option {
    fie::ring hvn_2p0x0p5 -width -type ptap -dir $empty
} {fie::ring: option -width needs a value}

refuses_cleanly width_required {
    fie::ring hvn_2p0x0p5 -type ptap -dir $empty
} {fie::ring: option -width is required}

refuses_cleanly width_0 {
    fie::ring hvn_2p0x0p5 -type ptap -width 0 -dir $empty
} {fie::ring: -width wants a length in um above 0, got "0"}

refuses_cleanly width_between_tiles {
    fie::ring hvn_2p0x0p5 -type ptap -width 0.7 -dir $empty
} {fie::ring: -width 0.7 um is not a whole number of the 0.5 um ptap tiles, the nearest widths it makes are 0.5 and 1.0 um}

refuses_cleanly width_just_over_tile {
    fie::ring hvn_2p0x0p5 -type ptap -width 0.505 -dir $empty
} {fie::ring: -width 0.505 um is not a whole number of the 0.5 um ptap tiles, the nearest widths it makes are 0.5 and 1.0 um}

refuses_cleanly width_under_tile {
    fie::ring hvn_2p0x0p5 -type ptap -width 0.3 -dir $empty
} {fie::ring: -width 0.3 um is not a whole number of the 0.5 um ptap tiles, the nearest widths it makes are 0.5 um}

refuses_cleanly width_letters {
    fie::ring hvn_2p0x0p5 -type ptap -width one -dir $empty
} {fie::ring: -width wants a length in um above 0, got "one"}

refuses_cleanly type_other {
    fie::ring hvn_2p0x0p5 -type pwell -width 0.5 -dir $empty
} {fie::ring: -type wants one of ptap, ntap, got "pwell"}

refuses_cleanly type_required {
    fie::ring hvn_2p0x0p5 -width 0.5 -dir $empty
} {fie::ring: option -type is required}

refuses_cleanly cell_not_drawn {
    fie::ring hvn_9p0x0p5 -type ptap -width 0.5 -dir $empty
} {fie::ring: the cell hvn_9p0x0p5 is not drawn, it is neither loaded nor on Magic's cell path (*)}

refuses_cleanly cell_missing {
    fie::ring -type ptap -width 0.5 -dir $empty
} {fie::ring: the cell wants letters, digits and _ only, got "-type"}

refuses_cleanly kit_nokit {
    fie::ring hvn_2p0x0p5 -type ptap -width 0.5 -kit nokit -dir $empty
} {fie::ring: kit "nokit" is not supported, fietile draws for ihp-sg13g2 only}

refuses_cleanly name_of_cell {
    fie::ring hvn_2p0x0p5 -type ptap -width 0.5 -name hvn_2p0x0p5 -dir $empty
} {fie::ring: -name hvn_2p0x0p5 would replace the cell of that name}

refuses_cleanly name_of_strip {
    fie::ring hvn_2p0x0p5 -type ptap -width 0.5 -name ptap_strip -dir $empty
} {fie::ring: -name ptap_strip would replace the cell of that name}

refuses_cleanly net_garbled {
    fie::ring hvn_2p0x0p5 -type ptap -width 0.5 -net {V DD} -dir $empty
} {fie::ring: -net wants letters, digits and _ only, got "V DD"}

refuses_cleanly folder_missing {
    fie::ring hvn_2p0x0p5 -type ptap -width 0.5 -dir [file join $empty absent]
} "fie::ring: -dir wants a writable folder, got \"[file join $empty absent]\""

# The NWell of an ntap ring reaches the n diffusion of an hvn finger.
refuses_cleanly drc_errors {
    fie::ring hvn_2p0x0p5 -type ntap -width 0.5 -name hvn_wrong_ring -dir $empty
} {fie::ring: cell hvn_wrong_ring has Magic DRC errors, not written: HV N-Diffusion spacing to N-well < 0.62 (NW.d1)*}

# Layout check on the drawn rings

set gds [harness::temporary_folder]

harness::case layout_check_passes {
    fie::write_gds hvn_2p0x0p5_ring $gds/hvn_2p0x0p5_ring.gds
    layout_check $gds/hvn_2p0x0p5_ring.gds [write_tags $gds/ring.tags [list "hvn_2p0x0p5 ptap"]]
} {0 {ring hvn_2p0x0p5 ptap: closed around 1 placement} {LAYOUT PASS}}

harness::case layout_check_wrong_type {
    layout_check $gds/hvn_2p0x0p5_ring.gds [write_tags $gds/wrong.tags [list "hvn_2p0x0p5 ntap"]]
} {1 {ring hvn_2p0x0p5 ntap: no closed ntap ring around the placement at 0.000 0.000 0.880 3.000 um, it has a closed ptap ring instead} {LAYOUT FAIL}}

# Both rings placed in a block, with the tag list written from what
# fie::ring returns.
harness::case layout_check_block {
    set tags {}
    lappend tags [lindex [fie::ring hvn_2p0x0p5 -type ptap -width 0.5 -dir $gds] 1]
    lappend tags [lindex [fie::ring hvp_1p0x0p6 -type ntap -width 1.0 -dir $gds] 1]
    fie::new_cell block
    box values 0 0 0 0
    getcell hvn_2p0x0p5_ring child 0 0 parent 0 0
    box values 0 0 0 0
    getcell hvp_1p0x0p6_ring child 0 0 parent 10 0
    fie::write_gds block $gds/block.gds
    layout_check $gds/block.gds [write_tags $gds/block.tags $tags]
} {0 {ring hvn_2p0x0p5 ptap: closed around 1 placement} {ring hvp_1p0x0p6 ntap: closed around 1 placement} {LAYOUT PASS}}

harness::done
quit -noprompt
