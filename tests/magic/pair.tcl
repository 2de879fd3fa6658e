source [file join [file dirname [info script]] .. harness.tcl]

package require fietile
addpath build/leaf

source [file join [file dirname [info script]] .. rows.tcl]

proc pair {name args} {
    global folder
    read_mag [fie::pair $name -dev hvn -w 2.0 -l 0.5 {*}$args -dir $folder]
}

# Styles

foreach {case options expected} {
    abba_2  {-nf 2 -style ABBA} {A B B A}
    abba_4  {-nf 4 -style ABBA} {A B B A A B B A}
    abab_1  {-nf 1 -style ABAB} {A B}
    abab_2  {-nf 2 -style ABAB} {A B A B}
    abab_3  {-nf 3 -style ABAB} {A B A B A B}
    aabb_2  {-nf 2 -style AABB} {A A B B}
    aabb_4  {-nf 4 -style AABB} {A A B B A A B B}
} {
    if {[catch {pair $case {*}$options} mag]} {
        harness::report fail draws/$case $mag
        continue
    }
    set row [fingers $mag $pitch]
    harness::case order/$case {active_order $row} $expected
    harness::case drains_apart/$case {shared_drains $row} {}
    harness::case ports/$case {port_names $mag} {DA DB GA GB S R}
}

harness::case defaults {
    order [fingers [pair defaults] $pitch]
} {dummy A B B A dummy}

# Dummies

harness::case dummies_2 {
    order [fingers [pair dummies_2 -nf 2 -style ABBA -dummies 2] $pitch]
} {dummy dummy A B B A dummy dummy}

# A dummy island stands apart from the devices, sharing no column with
# them and keeping every column of its own more than half a pitch from
# theirs.
harness::case dummies_own_diffusion {
    set row [fingers [pair dummies_apart -nf 1 -style ABAB -dummies 3] $pitch]
    set dummy {}
    set active {}
    foreach finger $row {
        lassign $finger - device source drain
        if {$device eq "dummy"} {
            lappend dummy $source $drain
        } else {
            lappend active $source $drain
        }
    }
    set nearest Inf
    foreach x $dummy {
        foreach y $active {
            set nearest [expr {min($nearest, abs($x - $y))}]
        }
    }
    expr {$nearest > $pitch / 2 ? "apart" : "$nearest um"}
} apart

# Box

# The box holds every column with its diffusion and every port, and it is a
# whole number of tap tiles on each side.
harness::case box_holds_row {
    set mag [pair box -nf 2 -style ABAB -dummies 2]
    lassign [dict get $mag box] x1 y1 x2 y2
    set faults {}
    foreach finger [fingers $mag $pitch] {
        foreach x [lrange $finger 2 3] {
            if {$x - 0.15 < $x1 || $x + 0.15 > $x2} {
                lappend faults "column $x"
            }
        }
    }
    foreach port [dict get $mag ports] {
        lassign $port - name - px1 py1 px2 py2
        if {$px1 < $x1 || $py1 < $y1 || $px2 > $x2 || $py2 > $y2} {
            lappend faults "port $name"
        }
    }
    foreach value [dict get $mag box] {
        if {abs($value / 0.5 - round($value / 0.5)) > 1e-6} {
            lappend faults "side $value"
        }
    }
    set faults
} {}

harness::case hvp_pair {
    set mag [read_mag [fie::pair hvp_pair -dev hvp -w 1.0 -l 0.6 -nf 2 -style AABB -dir $folder]]
    set row [fingers $mag [leaf_pitch hvp_1p0x0p6]]
    list [active_order $row] [shared_drains $row]
} {{A A B B} {}}

# The kit's device names draw the same leaves as the short forms, and a
# whole number finds the finger of that size.
harness::case kit_device_names {
    set nmos [read_mag [fie::pair kit_n -dev sg13_hv_nmos -w 2 -l 0.5 -dir $folder]]
    set pmos [read_mag [fie::pair kit_p -dev sg13_hv_pmos -w 1.0 -l 0.60 -dir $folder]]
    lmap mag [list $nmos $pmos] {lsort -unique [lmap use [dict get $mag uses] {dict get $use cell}]}
} {hvn_2p0x0p5 hvp_1p0x0p6}

# Extraction

# Each finger is one instance of the leaf, and a short between two nets
# would drop one of their names from the ports and the instances.
set extracted [extract_cell abba_2 $folder]
harness::case extract/ports {lindex $extracted 0} {DA DB GA GB S R}
harness::case extract/devices {expr {[llength [lindex $extracted 1]] / 2}} 6
harness::case extract/nets {
    set nets {}
    foreach {instance nodes} [lindex $extracted 1] {
        regexp {^(.*)_\d+$} $instance -> device
        dict set nets $device [lrange $nodes 0 2]
    }
    lsort -stride 2 -index 0 $nets
} {A {DA GA S} B {DB GB S} dummy {R R R}}

# Option errors

set empty [harness::temporary_folder]

proc refuses_cleanly {name body pattern} {
    global empty
    harness::refuses $name $body $pattern
    harness::case $name/nothing_written {files_in $empty} {}
}

refuses_cleanly unknown_option {
    fie::pair bad -dev hvn -w 2.0 -l 0.5 -gap 1 -dir $empty
} {fie::pair: unknown option "-gap", expected one of -dev, -dir, -dummies, -kit, -l, -nf, -style, -w}

refuses_cleanly missing_value {
    fie::pair bad -dev hvn -w 2.0 -l 0.5 -dir $empty -nf
} {fie::pair: option -nf needs a value}

refuses_cleanly missing_value_before_option {
    fie::pair bad -dev -w 2.0 -l 0.5 -dir $empty
} {fie::pair: option -dev needs a value}

refuses_cleanly off_grid {
    fie::pair bad -dev hvn -w 2.0 -l 0.502 -dir $empty
} {fie::pair: -l 0.502 is off the 0.005 um grid}

refuses_cleanly kit_nokit {
    fie::pair bad -dev hvn -w 2.0 -l 0.5 -kit nokit -dir $empty
} {fie::pair: kit "nokit" is not supported, fietile draws for ihp-sg13g2 only}

refuses_cleanly required_width {
    fie::pair bad -dev hvn -l 0.5 -dir $empty
} {fie::pair: option -w is required}

refuses_cleanly device_unknown {
    fie::pair bad -dev nmos -w 2.0 -l 0.5 -dir $empty
} {fie::pair: -dev wants one of sg13_hv_nmos, sg13_hv_pmos or the short forms hvn, hvp, got "nmos"}

refuses_cleanly device_thin_oxide {
    fie::pair bad -dev sg13_lv_nmos -w 2.0 -l 0.5 -dir $empty
} {fie::pair: -dev sg13_lv_nmos is a thin-oxide device, and fietile draws sg13_hv_nmos and sg13_hv_pmos only}

refuses_cleanly device_upper_case {
    fie::pair bad -dev SG13_HV_NMOS -w 2.0 -l 0.5 -dir $empty
} {fie::pair: -dev wants one of sg13_hv_nmos, sg13_hv_pmos or the short forms hvn, hvp, got "SG13_HV_NMOS"}

refuses_cleanly style_unknown {
    fie::pair bad -dev hvn -w 2.0 -l 0.5 -style ABCD -dir $empty
} {fie::pair: -style wants one of ABBA, ABAB, AABB, got "ABCD"}

refuses_cleanly fingers_zero {
    fie::pair bad -dev hvn -w 2.0 -l 0.5 -nf 0 -dir $empty
} {fie::pair: -nf wants a whole number of at least 1, got "0"}

refuses_cleanly dummies_zero {
    fie::pair bad -dev hvn -w 2.0 -l 0.5 -dummies 0 -dir $empty
} {fie::pair: -dummies wants a whole number of at least 1, got "0"}

refuses_cleanly abba_odd {
    fie::pair bad -dev hvn -w 2.0 -l 0.5 -nf 3 -style ABBA -dir $empty
} {fie::pair: -style ABBA needs an -nf that is a multiple of 2, got 3}

refuses_cleanly abba_one {
    fie::pair bad -dev hvn -w 2.0 -l 0.5 -nf 1 -style ABBA -dir $empty
} {fie::pair: -style ABBA needs an -nf that is a multiple of 2, got 1}

refuses_cleanly aabb_odd {
    fie::pair bad -dev hvn -w 2.0 -l 0.5 -nf 1 -style AABB -dir $empty
} {fie::pair: -style AABB needs an -nf that is a multiple of 2, got 1}

refuses_cleanly bad_cell_name {
    fie::pair {two words} -dev hvn -w 2.0 -l 0.5 -dir $empty
} {fie::pair: the cell name wants letters, digits and _ only, got "two words"}

refuses_cleanly missing_folder {
    fie::pair bad -dev hvn -w 2.0 -l 0.5 -dir [file join $empty absent]
} "fie::pair: -dir wants a writable folder, got \"[file join $empty absent]\""

refuses_cleanly leaf_not_drawn {
    fie::pair bad -dev hvn -w 3.0 -l 0.5 -dir $empty
} {fie::pair: the finger leaf hvn_3p0x0p5 is not drawn, it is neither loaded nor on Magic's cell path (*), draw it with "leaf::finger hvn_3p0x0p5 -dev hvn -w 3.0 -l 0.5" from leaf/draw.tcl, or add it to the leaf table there}

harness::case leaf_not_drawn/not_loaded {cellname list exists hvn_3p0x0p5} 0

# Bus levels

proc label_box {mag name} {
    foreach port [dict get $mag ports] {
        if {[lindex $port 1] eq $name} {
            return [lrange $port 3 6]
        }
    }
    error "label_box: no port $name"
}

proc middle_y {mag name} {
    lassign [label_box $mag $name] - y1 - y2
    return [format %.3f [expr {($y1 + $y2) / 2}]]
}

# Buses whose spans don't meet share a level. The first of a level takes
# its port at the cell's left edge and the last at its right edge.
set shared [pair shared -nf 1 -style ABAB]
lassign [dict get $shared box] cell_left - cell_right
harness::case shared_level/drains {
    expr {[middle_y $shared DA] == [middle_y $shared DB] && [middle_y $shared DA] == [middle_y $shared S]}
} 1
harness::case shared_level/gates {expr {[middle_y $shared GA] == [middle_y $shared GB]}} 1
harness::case shared_level/r_apart {expr {[middle_y $shared R] != [middle_y $shared DA]}} 1
harness::case shared_level/left_port {
    expr {[lindex [label_box $shared DA] 0] - $cell_left < 0.5 && [lindex [label_box $shared GA] 0] - $cell_left < 0.5}
} 1
harness::case shared_level/right_port {
    expr {$cell_right - [lindex [label_box $shared DB] 2] < 0.5 && $cell_right - [lindex [label_box $shared GB] 2] < 0.5}
} 1
set stacked [pair stacked -nf 2 -style ABBA]
harness::case own_levels/abba_2 {
    llength [lsort -unique [lmap name {DA DB S R} {middle_y $stacked $name}]]
} 4

# Drawing again

# Magic keeps a cell that a ring places, so the second drawing must
# replace the first rather than add to it.
harness::case drawn_again_inside_ring {
    load ptap_strip
    pair again -nf 2 -style ABBA
    fie::ring again -type ptap -width 0.5 -net VSS -dir $folder
    order [fingers [pair again -nf 1 -style ABAB] $pitch]
} {dummy A B dummy}

harness::done
quit -noprompt
