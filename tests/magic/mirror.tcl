source [file join [file dirname [info script]] .. harness.tcl]

package require fietile
addpath build/leaf

source [file join [file dirname [info script]] .. rows.tcl]

proc mirror {name args} {
    global folder
    read_mag [fie::mirror $name -dev hvn -w 2.0 -l 0.5 {*}$args -dir $folder]
}

proc counts {fingers} {
    set counts [dict create]
    foreach device [order $fingers] {
        dict incr counts $device
    }
    lsort -stride 2 -index 0 $counts
}

# Distance of each device's centroid from the centre of the row, which
# runs from the outer dummy's gate at one end to the other's.
proc centroid_offsets {fingers} {
    set gates [lmap finger $fingers {lindex $finger 0}]
    set centre [expr {([tcl::mathfunc::min {*}$gates] + [tcl::mathfunc::max {*}$gates]) / 2}]
    set sums [dict create]
    foreach finger $fingers {
        dict lappend sums [lindex $finger 1] [lindex $finger 0]
    }
    set offsets [dict create]
    dict for {device xs} $sums {
        set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        dict set offsets $device [expr {abs($mean - $centre)}]
    }
    return $offsets
}

proc off_centre {fingers pitch} {
    set far {}
    dict for {device offset} [centroid_offsets $fingers] {
        if {$offset > $pitch / 2 + 1e-6} {
            lappend far $device [format %.3f $offset]
        }
    }
    return $far
}

# Centroid

foreach {case ratio expected} {
    ratio_1_6   {1 6}   {dummy out1 out1 out1 ref out1 out1 out1 dummy}
    ratio_1_2_4 {1 2 4} {dummy out2 out2 out1 ref out1 out2 out2 dummy}
    ratio_1_3   {1 3}   {dummy out1 ref out1 out1 dummy}
    ratio_3_1   {3 1}   {dummy ref ref out1 ref dummy}
    ratio_2_4   {2 4}   {dummy out1 out1 ref ref out1 out1 dummy}
    ratio_4_2   {4 2}   {dummy out1 ref ref ref ref out1 dummy}
} {
    if {[catch {mirror $case -ratio $ratio} mag]} {
        harness::report fail draws/$case $mag
        continue
    }
    set row [fingers $mag $pitch]
    harness::case order/$case {order $row} $expected
    harness::case centroids/$case {off_centre $row $pitch} {}
    harness::case drains_apart/$case {shared_drains $row} {}
}

# The lone finger of {1 3} and {3 1} stands half a pitch off the centre,
# the most that the style allows. {1 3} gets there only with its breaks
# planned from the right and {3 1} only with those from the left.
foreach {case device} {ratio_1_3 ref ratio_3_1 out1} {
    harness::case centroid_limit/$case {
        set offsets [centroid_offsets [fingers [read_mag [file join $folder $case.mag]] $pitch]]
        format %.3f [expr {[dict get $offsets $device] / $pitch}]
    } 0.500
}

harness::case ports/ratio_1_6 {
    port_names [read_mag [file join $folder ratio_1_6.mag]]
} {D0 D1 G S R}

harness::case ports/ratio_1_2_4 {
    port_names [read_mag [file join $folder ratio_1_2_4.mag]]
} {D0 D1 D2 G S R}

harness::case counts/ratio_1_2_4 {
    counts [fingers [read_mag [file join $folder ratio_1_2_4.mag]] $pitch]
} {dummy 2 out1 2 out2 4 ref 1}

harness::case dummies_2 {
    counts [fingers [mirror dummies_2 -ratio {1 2} -dummies 2] $pitch]
} {dummy 4 out1 2 ref 1}

harness::case hvp_mirror {
    set mag [read_mag [fie::mirror hvp_mirror -dev hvp -w 1.0 -l 0.6 -ratio {1 6} -dir $folder]]
    set row [fingers $mag [leaf_pitch hvp_1p0x0p6]]
    list [off_centre $row [leaf_pitch hvp_1p0x0p6]] [shared_drains $row]
} {{} {}}

# Without -w and -l the mirror takes the 1.0/0.6 um finger.
harness::case default_finger {
    set mag [read_mag [fie::mirror default_finger -dev sg13_hv_nmos -ratio {1 4} -dir $folder]]
    set row [fingers $mag [leaf_pitch hvn_1p0x0p6]]
    list [lsort -unique [lmap use [dict get $mag uses] {dict get $use cell}]] [counts $row] \
        [off_centre $row [leaf_pitch hvn_1p0x0p6]]
} {hvn_1p0x0p6 {dummy 2 out1 4 ref 1} {}}

harness::case default_finger_pmos {
    set mag [read_mag [fie::mirror default_pmos -dev sg13_hv_pmos -ratio {1 2} -dir $folder]]
    lsort -unique [lmap use [dict get $mag uses] {dict get $use cell}]
} hvp_1p0x0p6

# Interdigitation

foreach {case ratio expected} {
    interdigit_1_2_4 {1 2 4} {dummy out2 out1 out2 ref out2 out1 out2 dummy}
    interdigit_4_2_1 {4 2 1} {dummy ref out1 ref out2 ref out1 ref dummy}
    interdigit_1_3   {1 3}   {dummy out1 ref out1 out1 dummy}
} {
    if {[catch {mirror $case -ratio $ratio -style interdigit} mag]} {
        harness::report fail draws/$case $mag
        continue
    }
    set row [fingers $mag $pitch]
    harness::case order/$case {order $row} $expected
    harness::case drains_apart/$case {shared_drains $row} {}
}

# Extraction

# The reference's drain is its gate, so D0 and G are one net and the
# netlist names it G.
set extracted [extract_cell ratio_1_2_4 $folder]
harness::case extract/ports {lindex $extracted 0} {D1 D2 G S R}
harness::case extract/devices {expr {[llength [lindex $extracted 1]] / 2}} 9
harness::case extract/nets {
    set nets {}
    foreach {instance nodes} [lindex $extracted 1] {
        regexp {^(.*)_\d+$} $instance -> device
        dict set nets $device [lrange $nodes 0 2]
    }
    lsort -stride 2 -index 0 $nets
} {dummy {R R R} out1 {D1 G S} out2 {D2 G S} ref {G G S}}

# Option errors

set empty [harness::temporary_folder]

proc refuses_cleanly {name body pattern} {
    global empty
    harness::refuses $name $body $pattern
    harness::case $name/nothing_written {files_in $empty} {}
}

refuses_cleanly unknown_option {
    fie::mirror bad -dev hvn -w 2.0 -l 0.5 -ratio {1 2} -nf 2 -dir $empty
} {fie::mirror: unknown option "-nf", expected one of -dev, -dir, -dummies, -kit, -l, -ratio, -style, -w}

refuses_cleanly missing_value {
    fie::mirror bad -dev hvn -w 2.0 -l 0.5 -dir $empty -ratio
} {fie::mirror: option -ratio needs a value}

refuses_cleanly off_grid {
    fie::mirror bad -dev hvn -w 2.0001 -l 0.5 -ratio {1 2} -dir $empty
} {fie::mirror: -w 2.0001 is off the 0.005 um grid}

refuses_cleanly kit_nokit {
    fie::mirror bad -dev hvn -w 2.0 -l 0.5 -ratio {1 2} -kit nokit -dir $empty
} {fie::mirror: kit "nokit" is not supported, fietile draws for ihp-sg13g2 only}

refuses_cleanly required_ratio {
    fie::mirror bad -dev hvn -w 2.0 -l 0.5 -dir $empty
} {fie::mirror: option -ratio is required}

refuses_cleanly ratio_alone {
    fie::mirror bad -dev hvn -w 2.0 -l 0.5 -ratio 4 -dir $empty
} {fie::mirror: -ratio wants a reference and at least one output, got "4"}

refuses_cleanly ratio_garbled {
    fie::mirror bad -dev hvn -w 2.0 -l 0.5 -ratio {1 x} -dir $empty
} {fie::mirror: -ratio wants a list of whole numbers of at least 1, got "1 x"}

refuses_cleanly ratio_zero {
    fie::mirror bad -dev hvn -w 2.0 -l 0.5 -ratio {1 0} -dir $empty
} {fie::mirror: -ratio wants a list of whole numbers of at least 1, got "1 0"}

refuses_cleanly style_unknown {
    fie::mirror bad -dev hvn -w 2.0 -l 0.5 -ratio {1 2} -style common -dir $empty
} {fie::mirror: -style wants one of centroid, interdigit, got "common"}

refuses_cleanly centroid_out_of_reach {
    fie::mirror bad -dev hvn -w 2.0 -l 0.5 -ratio {1 1 1} -dir $empty
} {fie::mirror: -style centroid can't centre every device of -ratio {1 1 1}, the centroid of out* lies * um off the centre, more than half the finger pitch of 0.880 um}

refuses_cleanly leaf_not_drawn {
    fie::mirror bad -dev hvp -w 1.0 -l 0.45 -ratio {1 2} -dir $empty
} {fie::mirror: the finger leaf hvp_1p0x0p45 is not drawn, it is neither loaded nor on Magic's cell path (*), draw it with "leaf::finger hvp_1p0x0p45 -dev hvp -w 1.0 -l 0.45" from leaf/draw.tcl, or add it to the leaf table there}

refuses_cleanly default_length_only {
    fie::mirror bad -dev hvn -l 0.45 -ratio {1 2} -dir $empty
} {fie::mirror: the finger leaf hvn_1p0x0p45 is not drawn*}

refuses_cleanly device_other {
    fie::mirror bad -dev nmos -ratio {1 2} -dir $empty
} {fie::mirror: -dev wants one of sg13_hv_nmos, sg13_hv_pmos or the short forms hvn, hvp, got "nmos"}

# A leaf that is loaded but on no path is drawn as well.
harness::case leaf_loaded {
    source leaf/draw.tcl
    leaf::finger hvn_1p0x0p45 -dev hvn -w 1.0 -l 0.45 -dir $folder
    set mag [read_mag [fie::mirror loaded -dev hvn -w 1.0 -l 0.45 -ratio {1 2} -dir $folder]]
    lsort -unique [lmap use [dict get $mag uses] {dict get $use cell}]
} hvn_1p0x0p45

harness::done
quit -noprompt
