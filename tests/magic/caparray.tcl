source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. readback.tcl]
source leaf/draw.tcl

proc files_in {folder} {
    lsort [glob -nocomplain -tails -directory $folder *]
}

proc mag_ports {file} {
    set ports {}
    set label ""
    foreach line [mag_lines $file] {
        if {[regexp {^[rf]label \S+ .* (\S+)$} $line -> name]} {
            set label $name
        } elseif {[regexp {^port (\d+) } $line -> index] && $label ne ""} {
            lappend ports [list $index $label]
            set label ""
        }
    }
    return [lmap port [lsort -integer -index 0 $ports] {lindex $port 1}]
}

# The active units' centre and pitch, and each group's centroid offset from
# that centre on each axis in pitches
proc centroid_offsets {units} {
    set xs {}
    set ys {}
    set groups [group_units $units]
    dict for {group places} $groups {
        if {$group eq "dummy"} {
            continue
        }
        foreach place $places {
            lappend xs [lindex $place 0]
            lappend ys [lindex $place 1]
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set pitch_x [expr {[llength $xs] > 1 ? [lindex $xs 1] - [lindex $xs 0] : 1.0}]
    set pitch_y [expr {[llength $ys] > 1 ? [lindex $ys 1] - [lindex $ys 0] : 1.0}]
    set centre_x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set centre_y [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
    set offsets [dict create]
    dict for {group places} $groups {
        if {$group eq "dummy"} {
            continue
        }
        set sum_x 0.0
        set sum_y 0.0
        foreach place $places {
            set sum_x [expr {$sum_x + [lindex $place 0]}]
            set sum_y [expr {$sum_y + [lindex $place 1]}]
        }
        set count [llength $places]
        dict set offsets $group [list \
            [expr {abs($sum_x / $count - $centre_x) / $pitch_x}] \
            [expr {abs($sum_y / $count - $centre_y) / $pitch_y}]]
    }
    return $offsets
}

proc off_centre {offsets} {
    set far {}
    dict for {group offset} $offsets {
        lassign $offset dx dy
        if {$dx > 0.5 + 1e-6 || $dy > 0.5 + 1e-6} {
            lappend far $group [format "%.3f %.3f" $dx $dy]
        }
    }
    return $far
}

set folder [harness::temporary_folder]
set leaves [harness::temporary_folder]
proc draw_leaf {name} {
    global leaves
    set options [lassign [dict get $leaf::cells $name] draw]
    $draw $name {*}$options -dir $leaves
}

# The via leaves are drawn only after the array has been refused for
# their lack.
draw_leaf cu_cmim
set before_vias [harness::temporary_folder]
harness::refuses refuses/via_missing {
    fie::caparray bad -unit cu_cmim -weights {1 2} -ports {A B} -dir $before_vias
} {fie::caparray: the via leaf via_m2m3 is not drawn, it is neither loaded nor on Magic's cell path*}
harness::case refuses/via_missing/nothing_written {files_in $before_vias} {}
foreach name {via_m2m3 via_m3m4 via_m4m5 via_m5m6} {
    draw_leaf $name
}

set sar_weights {1 2 4 8 16 32 64 64 128 256 512 1}
set sar_ports {B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 VCM}

# The DAC's array

set file [fie::caparray sar -unit cu_cmim -weights $sar_weights -ports $sar_ports -dir $folder]
set units [array_units $file cu_cmim]
harness::case sar/unit_counts {array_counts $units} \
    {B0 1 B1 2 B2 4 B3 8 B4 16 B5 32 B6 64 B7 64 B8 128 B9 256 B10 512 dummy 136 VCM 1}
harness::case sar/centroids {off_centre [centroid_offsets $units]} {}
harness::case sar/dummy_ring {ring_complete $units} complete
harness::case sar/ports {mag_ports $file} [concat TOP $sar_ports VSS]

# A group of at least 64 units reaches across half the array or more and
# has as many units left of the centre as right of it.
harness::case sar/spread {
    set narrow {}
    set groups [group_units $units]
    set all [concat {*}[dict values [dict remove $groups dummy]]]
    set xs [lmap place $all {lindex $place 0}]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set centre [expr {($low + $high) / 2.0}]
    dict for {group places} [dict remove $groups dummy] {
        if {[llength $places] < 64} {
            continue
        }
        set own [lmap place $places {lindex $place 0}]
        set span [expr {([tcl::mathfunc::max {*}$own] - [tcl::mathfunc::min {*}$own]) / ($high - $low)}]
        set left [llength [lmap x $own {expr {$x < $centre ? $x : [continue]}}]]
        if {$span < 0.5 || $left * 2 != [llength $own]} {
            lappend narrow $group [format %.2f $span] $left
        }
    }
    set narrow
} {}

# Small arrays

foreach {case weights} {
    binary    {1 2 4 8 1}
    odd_three {3 5 8}
    two_ones  {1 1}
    one_group {16}
} {
    set ports [lmap weight $weights {set _ G[incr index($case)]}]
    if {[catch {fie::caparray $case -unit cu_cmim -weights $weights -ports $ports -dir $folder} file]} {
        harness::report fail small/$case $file
        continue
    }
    set units [array_units $file cu_cmim]
    set expected {}
    foreach port $ports weight $weights {
        lappend expected $port $weight
    }
    harness::case small/$case/counts {dict remove [array_counts $units] dummy} [lsort -stride 2 -index 0 -dictionary $expected]
    harness::case small/$case/centroids {off_centre [centroid_offsets $units]} {}
    harness::case small/$case/dummy_ring {ring_complete $units} complete
}

harness::case rows/counts {
    set file [fie::caparray rows -unit cu_cmim -weights {1 2 4 8 1} -ports {A B C D E} -pattern rows -dir $folder]
    dict remove [array_counts [array_units $file cu_cmim]] dummy
} {A 1 B 2 C 4 D 8 E 1}

harness::case no_ring {
    set file [fie::caparray bare -unit cu_cmim -weights {2 2} -ports {A B} -dummyring 0 -dir $folder]
    list [array_counts [array_units $file cu_cmim]] [mag_ports $file]
} {{A 2 B 2} {TOP A B}}

# Without -ports the groups are named from the end of the weight list.
harness::case default_ports {
    set file [fie::caparray named -unit cu_cmim -weights {4 2 1 1} -dir $folder]
    list [dict remove [array_counts [array_units $file cu_cmim]] dummy] [mag_ports $file]
} {{B0 1 B1 1 B2 2 B3 4} {TOP B3 B2 B1 B0 VSS}}

# Refusals

set empty [harness::temporary_folder]

proc refuses_cleanly {name body pattern} {
    global empty
    harness::refuses $name $body $pattern
    harness::case $name/nothing_written {files_in $empty} {}
}

refuses_cleanly refuses/unknown_option {
    fie::caparray bad -unit cu_cmim -weights {1 2} -ports {A B} -colour red -dir $empty
} {fie::caparray: unknown option "-colour", expected one of *}
refuses_cleanly refuses/missing_value {
    fie::caparray bad -unit cu_cmim -weights {1 2} -ports {A B} -dir $empty -pattern
} {fie::caparray: option -pattern needs a value}
refuses_cleanly refuses/weight_zero {
    fie::caparray bad -unit cu_cmim -weights {1 0 2} -ports {A B C} -dir $empty
} {fie::caparray: -weights wants a list of whole numbers of at least 1, got "1 0 2"}
refuses_cleanly refuses/weight_letter {
    fie::caparray bad -unit cu_cmim -weights {1 x 2} -ports {A B C} -dir $empty
} {fie::caparray: -weights wants a list of whole numbers of at least 1, got "1 x 2"}
refuses_cleanly refuses/weight_empty {
    fie::caparray bad -unit cu_cmim -weights {} -ports {A} -dir $empty
} {fie::caparray: -weights wants a list of whole numbers of at least 1, got ""}
refuses_cleanly refuses/ports_short {
    fie::caparray bad -unit cu_cmim -weights {1 2 4} -ports {A B} -dir $empty
} {fie::caparray: -ports wants one name for each of the 3 weights, got "A B"}
refuses_cleanly refuses/ports_twice {
    fie::caparray bad -unit cu_cmim -weights {1 2} -ports {A A} -dir $empty
} {fie::caparray: -ports names one item twice in "A A"}
refuses_cleanly refuses/port_top {
    fie::caparray bad -unit cu_cmim -weights {1 2} -ports {A TOP} -dir $empty
} {fie::caparray: -ports may not name TOP, which the array uses itself}
refuses_cleanly refuses/pattern {
    fie::caparray bad -unit cu_cmim -weights {1 2} -ports {A B} -pattern spiral -dir $empty
} {fie::caparray: -pattern wants one of centroid, rows, got "spiral"}
refuses_cleanly refuses/ring {
    fie::caparray bad -unit cu_cmim -weights {1 2} -ports {A B} -dummyring 2 -dir $empty
} {fie::caparray: -dummyring wants one of 0, 1, got "2"}
refuses_cleanly refuses/unit_missing {
    fie::caparray bad -unit no_such_unit -weights {1 2} -ports {A B} -dir $empty
} {fie::caparray: the unit leaf no_such_unit is not drawn*}
refuses_cleanly refuses/unit_is_array {
    fie::caparray cu_cmim -unit cu_cmim -weights {1 2} -ports {A B} -dir $empty
} {fie::caparray: -unit cu_cmim would be replaced by the array}
refuses_cleanly refuses/kit {
    fie::caparray bad -unit cu_cmim -weights {1 2} -ports {A B} -kit nokit -dir $empty
} {fie::caparray: kit "nokit" is not supported, fietile draws for ihp-sg13g2 only}

harness::done
quit -noprompt
