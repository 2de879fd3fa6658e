# Capacitor array

# Units stand in columns with a feed channel on the right of each. The
# units of one group that touch in a column are bridged on Metal5 into a
# run, and each run comes out through a Metal5 tab at the foot of its
# highest unit into the channel, down a via stack to a Metal3 track of its
# group. The tracks
# run down the channel and past the ring, turn to Metal2 and drop onto one
# Metal4 bus a group below the array, which carries the group's port.
#
# The top plates join on TopMetal1 along each column and on TopMetal2
# across the top row, so that no top-plate metal crosses a channel. Each
# channel keeps a lane over its tracks clear of the top plates by the
# TopMetal1 spacing, wide enough for a grounded TopMetal1 shield that
# fie::shield draws over the tracks, and the tracks sit in the middle of
# the lane.
namespace eval fie {
    variable caparray {
        gap          0.65
        track_pitch  0.55
        lane_margin  0.82
        pad          0.2
        tab          0.4
        bus_width    0.4
        bus_pitch    0.7
        turn_step    0.6
        metal5_space 0.24
        top_space    1.64
        top_via      0.95
        top_strap    1.0
    }
}

proc fie::caparray {name args} {
    options fie::caparray $args {
        -unit      name                     {}
        -weights   weights                  {}
        -pattern   {choice centroid rows}   centroid
        -dummyring {choice 0 1}             1
        -ports     {optional names}         {}
        -dir       dir                      .
    } option
    check_value fie::caparray "the cell name" name $name
    set weights $option(-weights)
    set count [llength $weights]
    set ports $option(-ports)
    if {$ports eq ""} {
        set ports [caparray_ports $count]
    }
    if {[llength $ports] != $count} {
        fail fie::caparray "-ports wants one name for each of the $count weights, got \"$ports\""
    }
    foreach port $ports {
        if {$port in {TOP VSS}} {
            fail fie::caparray "-ports may not name $port, which the array uses itself"
        }
    }
    if {[llength [lsort -unique $ports]] != $count} {
        fail fie::caparray "-ports names a port twice in \"$ports\""
    }
    if {$option(-unit) eq $name} {
        fail fie::caparray "-unit $name would be replaced by the array"
    }
    set unit [caparray_unit $option(-unit)]
    foreach via {via_m2m3 via_m3m4 via_m4m5 via_m5m6} {
        require_leaf fie::caparray $via "via leaf"
    }

    # Plan
    if {$option(-pattern) eq "centroid"} {
        set plan [caparray_centroid $weights]
    } else {
        set plan [caparray_rows $weights]
    }
    set geometry [caparray_geometry $unit $plan]

    # Array
    new_cell $name fie::caparray
    set previous [lindex [units] 0]
    units microns
    set status [catch {caparray_draw $name $unit $plan $geometry $ports $option(-dummyring)} message]
    units $previous
    if {$status} {
        cellname delete $name
        fail fie::caparray $message
    }
    return [save_cell fie::caparray $name $option(-dir) fie::caparray]
}

# Without -ports the groups are named by their place from the end of the
# weight list, B0 for the last group up to B11 for the first of twelve, so
# that a list written largest first numbers its bits as a DAC does.
proc fie::caparray_ports {count} {
    set ports {}
    for {set group [expr {$count - 1}]} {$group >= 0} {incr group -1} {
        lappend ports B$group
    }
    return $ports
}

# Unit

# The unit leaf's abutment box is its Metal5 bottom plate, which surrounds
# the MIM by 0.6 um, and its top plate is TopMetal1 of the MIM's width or
# of TopMetal1's least width.
proc fie::caparray_unit {cell} {
    require_leaf fie::caparray $cell "unit leaf"
    set previous [lindex [units] 0]
    units microns
    load $cell
    set box [property FIXED_BBOX]
    set labels {}
    foreach port {TOP BOT} {
        box values 0 0 0 0
        findlabel $port
        lappend labels $port [box values]
    }
    units $previous
    if {[llength $box] != 4} {
        fail fie::caparray "the unit leaf $cell has no abutment box"
    }
    foreach {port area} $labels {
        if {$area eq {0 0 0 0}} {
            fail fie::caparray "the unit leaf $cell has no port $port"
        }
    }
    lassign $box x1 y1 x2 y2
    if {abs($x1 + $x2) > 1e-6 || abs($y1 + $y2) > 1e-6} {
        fail fie::caparray "the unit leaf $cell is not centred on its origin"
    }
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set mim [expr {min($width, $height) - 1.2}]
    return [dict create cell $cell width $width height $height \
        top [expr {max($mim / 2.0, 0.82)}] mim [expr {$mim / 2.0}]]
}

# Patterns

# Each plan maps every unit's column and row to its group, and gives the
# size of the grid.
proc fie::caparray_rows {weights} {
    set total [tcl::mathop::+ {*}$weights]
    set columns [expr {int(ceil(sqrt($total)))}]
    set rows [expr {int(ceil(double($total) / $columns))}]
    set cells [dict create]
    set index 0
    set group 0
    foreach weight $weights {
        for {set k 0} {$k < $weight} {incr k} {
            dict set cells [expr {$index % $columns}],[expr {$index / $columns}] $group
            incr index
        }
        incr group
    }
    return [dict create columns $columns rows $rows cells $cells]
}

# A group whose weight fills an even number of whole columns takes them in
# mirrored pairs, spread from the centre outwards by largest share still
# owed. The other groups share the middle columns, where each takes units
# in pairs mirrored through the centre, the smallest group nearest it, so
# every centroid lies on the centre. A group of odd weight keeps one unit
# that pairs with another odd group's, which leaves its centroid within
# half a pitch of the centre on each axis.
proc fie::caparray_centroid {weights} {
    set total [tcl::mathop::+ {*}$weights]

    # Rows and columns
    set best ""
    for {set rows 1} {$rows <= $total} {incr rows} {
        if {$total % $rows != 0} {
            continue
        }
        set columns [expr {$total / $rows}]
        set whole 0
        foreach weight $weights {
            if {$weight % (2 * $rows) == 0} {
                incr whole [expr {$weight / $rows}]
            }
        }
        set middle [expr {$columns - $whole}]
        set score [expr {abs(log(double($columns) / $rows)) + ($middle > 2 ? 0.1 * $middle : 0)}]
        if {$best eq "" || $score < $best} {
            set best $score
            set chosen [list $rows $columns]
        }
    }
    lassign $chosen rows columns

    # Whole columns
    set owed [dict create]
    set group 0
    set pairs 0
    foreach weight $weights {
        if {$weight % (2 * $rows) == 0} {
            dict set owed $group [expr {$weight / $rows / 2}]
            incr pairs [expr {$weight / $rows / 2}]
        }
        incr group
    }
    set middle [expr {$columns - 2 * $pairs}]
    set half [expr {$pairs}]
    set order {}
    set given [dict map {group share} $owed {expr 0}]
    for {set slot 0} {$slot < $half} {incr slot} {
        set pick ""
        dict for {group share} $owed {
            set behind [expr {double($share) * ($slot + 1) / $half - [dict get $given $group]}]
            if {$pick eq "" || $behind > $most + 1e-9} {
                set pick $group
                set most $behind
            }
        }
        lappend order $pick
        dict incr given $pick
    }
    set cells [dict create]
    set left [expr {($columns - $middle) / 2 - 1}]
    set right [expr {$left + $middle + 1}]
    foreach group $order {
        for {set row 0} {$row < $rows} {incr row} {
            dict set cells $left,$row $group
            dict set cells $right,$row $group
        }
        incr left -1
        incr right
    }

    # Middle columns
    set first [expr {($columns - $middle) / 2}]
    set places {}
    for {set column $first} {$column < $first + $middle} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set dx [expr {$column - ($columns - 1) / 2.0}]
            set dy [expr {$row - ($rows - 1) / 2.0}]
            lappend places [list $column $row [expr {$dx * $dx + $dy * $dy}] [expr {abs($dy)}]]
        }
    }
    set places [lsort -real -index 2 [lsort -real -index 3 $places]]
    set taken [dict create]
    set pairs {}
    set singles {}
    foreach place $places {
        lassign $place column row
        if {[dict exists $taken $column,$row]} {
            continue
        }
        set mirror_column [expr {$columns - 1 - $column}]
        set mirror_row [expr {$rows - 1 - $row}]
        dict set taken $column,$row 1
        if {$mirror_column == $column && $mirror_row == $row} {
            lappend singles [list $column $row]
        } else {
            dict set taken $mirror_column,$mirror_row 1
            lappend pairs [list $column $row $mirror_column $mirror_row]
        }
    }
    set rest {}
    set group 0
    foreach weight $weights {
        if {$weight % (2 * $rows) != 0} {
            lappend rest [list $group $weight]
        }
        incr group
    }
    set rest [lsort -integer -index 1 [lsort -integer -index 0 $rest]]

    # Odd groups first, nearest the centre. One takes the centre place,
    # which only a middle of odd size has, and the others share pairs.
    set odd [lmap entry $rest {expr {[lindex $entry 1] % 2 ? [lindex $entry 0] : [continue]}}]
    if {[llength $odd] % 2} {
        if {[llength $singles] == 0} {
            error "fie::caparray: no centre place for an odd group"
        }
        dict set cells [join [lindex $singles 0] ,] [lindex $odd 0]
        set odd [lrange $odd 1 end]
    }
    foreach {first second} $odd {
        set pairs [lassign $pairs pair]
        lassign $pair c1 r1 c2 r2
        dict set cells $c1,$r1 $first
        dict set cells $c2,$r2 $second
    }
    foreach entry $rest {
        lassign $entry group weight
        for {set k 0} {$k < $weight / 2} {incr k} {
            set pairs [lassign $pairs pair]
            lassign $pair c1 r1 c2 r2
            dict set cells $c1,$r1 $group
            dict set cells $c2,$r2 $group
        }
    }
    return [dict create columns $columns rows $rows cells $cells]
}

# Geometry

# Every channel is as wide as the column with the most groups needs for its
# tracks, so that all units see the same surroundings.
proc fie::caparray_geometry {unit plan} {
    variable caparray
    dict with caparray {}
    set columns [dict get $plan columns]
    set rows [dict get $plan rows]
    set cells [dict get $plan cells]
    set most 1
    for {set column 0} {$column < $columns} {incr column} {
        set groups {}
        for {set row 0} {$row < $rows} {incr row} {
            if {[dict exists $cells $column,$row]} {
                lappend groups [dict get $cells $column,$row]
            }
        }
        set most [expr {max($most, [llength [lsort -unique $groups]])}]
    }
    set width [dict get $unit width]
    set top [dict get $unit top]
    set clear [expr {$top_space - ($width / 2.0 - $top)}]
    set lane [expr {$track_pitch * ($most - 1) + 2 * $lane_margin}]
    set channel [expr {ceil(($lane + 2 * $clear) / 0.01 - 1e-6) * 0.01}]
    return [dict create \
        pitch_x [expr {$width + $channel}] \
        pitch_y [expr {[dict get $unit height] + $gap}] \
        channel $channel]
}

# Drawing

proc fie::caparray_rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3fum $value}]
    paint $layer
}

proc fie::caparray_group {cells column row} {
    if {[dict exists $cells $column,$row]} {
        return [dict get $cells $column,$row]
    }
    return ""
}

proc fie::caparray_place {cell x y id} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3f $x] [format %.3f $y]
    identify $id
}

proc fie::caparray_label {name layer x1 y1 x2 y2 index} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc fie::caparray_draw {name unit plan geometry ports ring} {
    variable caparray
    dict with caparray {}
    set cell [dict get $unit cell]
    set columns [dict get $plan columns]
    set rows [dict get $plan rows]
    set cells [dict get $plan cells]
    set px [dict get $geometry pitch_x]
    set py [dict get $geometry pitch_y]
    set channel [dict get $geometry channel]
    set hw [expr {[dict get $unit width] / 2.0}]
    set hh [expr {[dict get $unit height] / 2.0}]
    set top [dict get $unit top]
    set count [llength $ports]

    # Units
    set index [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            if {![dict exists $cells $column,$row]} {
                continue
            }
            set port [lindex $ports [dict get $cells $column,$row]]
            dict incr index $port
            caparray_place $cell [expr {$column * $px}] [expr {$row * $py}] ${port}_[expr {[dict get $index $port] - 1}]
        }
    }

    # Runs and tabs
    # Every unit reaches into the gaps above and below it on its feed side,
    # by a bridge to a unit of its own group or by a tongue that stops
    # halfway short of another group's, so that all units see nearly the
    # same Metal5 beside the top plates.
    set tongue [expr {($gap - $metal5_space) / 2.0}]
    set taps [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $px}]
        set side_low [expr {$x + $hw - $tab}]
        set side_high [expr {$x + $hw}]
        set slots [dict create]
        set present {}
        for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
            if {[dict exists $cells $column,$row] && [dict get $cells $column,$row] ni $present} {
                lappend present [dict get $cells $column,$row]
            }
        }
        set middle_track [expr {$x + $hw + $channel / 2.0 - ([llength $present] - 1) * $track_pitch / 2.0}]
        for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
            if {![dict exists $cells $column,$row]} {
                continue
            }
            set group [dict get $cells $column,$row]
            set below [caparray_group $cells $column [expr {$row - 1}]]
            set above [caparray_group $cells $column [expr {$row + 1}]]
            set bottom [expr {$row * $py - $hh}]
            set top_edge [expr {$row * $py + $hh}]
            if {$below eq $group} {
                caparray_rect metal5 $side_low [expr {$bottom - $gap}] $side_high $bottom
            } else {
                caparray_rect metal5 $side_low [expr {$bottom - $tongue}] $side_high $bottom
            }
            if {$above ne $group} {
                caparray_rect metal5 $side_low $top_edge $side_high [expr {$top_edge + $tongue}]
                if {![dict exists $slots $group]} {
                    dict set slots $group [dict size $slots]
                }
                set slot [dict get $slots $group]
                set track [expr {$middle_track + $slot * $track_pitch}]
                set y [expr {$bottom + $pad}]
                caparray_rect metal5 $side_high [expr {$y - $pad}] [expr {$track + $pad}] [expr {$y + $pad}]
                foreach via {via_m4m5 via_m3m4} {
                    caparray_place $via $track $y ${via}_${column}_$row
                }
                dict lappend taps $group [list $track $y $slot]
            }
        }
    }

    # Top plates
    set top_row [expr {($rows - 1) * $py}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $px}]
        caparray_rect metal6 [expr {$x - $top}] [expr {-$top}] [expr {$x + $top}] [expr {$top_row + $top}]
        box {*}[lmap value [list [expr {$x - $top_via}] [expr {$top_row - $top_via}] [expr {$x + $top_via}] [expr {$top_row + $top_via}]] {format %.3fum $value}]
        paint via6
    }
    caparray_rect metal7 [expr {-$top_strap}] [expr {$top_row - $top_strap}] [expr {($columns - 1) * $px + $top_strap}] [expr {$top_row + $top_strap}]

    # Dummy ring
    set outer_top [expr {$top_row + $hh}]
    set outer_bottom [expr {-$hh}]
    set outer_left [expr {-$hw}]
    set outer_right [expr {($columns - 1) * $px + $px - $hw}]
    if {$ring} {
        set number 0
        for {set column -1} {$column <= $columns} {incr column} {
            for {set row -1} {$row <= $rows} {incr row} {
                if {$column >= 0 && $column < $columns && $row >= 0 && $row < $rows} {
                    continue
                }
                caparray_place $cell [expr {$column * $px}] [expr {$row * $py}] dummy_[incr number]
            }
        }
        set x1 [expr {-$px}]
        set x2 [expr {$columns * $px}]
        set y1 [expr {-$py}]
        set y2 [expr {$rows * $py}]
        foreach x [list $x1 $x2] {
            caparray_rect metal5 [expr {$x - $hw}] [expr {$y1 + $hh}] [expr {$x + $hw}] [expr {$y2 - $hh}]
            caparray_rect metal6 [expr {$x - $top}] [expr {$y1 - $top}] [expr {$x + $top}] [expr {$y2 + $top}]
        }
        foreach y [list $y1 $y2] {
            caparray_rect metal5 [expr {$x1 + $hw}] [expr {$y - $hh}] [expr {$x2 - $hw}] [expr {$y + $hh}]
            caparray_rect metal6 [expr {$x1 - $top}] [expr {$y - $top}] [expr {$x2 + $top}] [expr {$y + $top}]
        }

        # The ring's top plates meet its bottom plates through a TopVia1
        # outside the corner, since one may not sit within 1.17 um of a MIM
        # contact.
        set via_x [expr {$x1 - $hw - 0.3 - 0.82}]
        caparray_rect metal5 [expr {$via_x - 0.82}] [expr {$y1 - $hh}] [expr {$x1 - $hw}] [expr {$y1 + $hh}]
        caparray_rect metal6 [expr {$via_x - 0.82}] [expr {$y1 - $top}] [expr {$x1 - $top}] [expr {$y1 + $top}]
        caparray_place via_m5m6 $via_x $y1 via_m5m6_ring
        caparray_label VSS metal5 [expr {$via_x - 0.82}] [expr {$y1 - $hh}] [expr {$via_x - 0.42}] [expr {$y1 - $hh + 0.4}] [expr {$count + 2}]
        set outer_top [expr {$y2 + $hh}]
        set outer_bottom [expr {$y1 - $hh}]
        set outer_left [expr {$via_x - 0.82}]
        set outer_right [expr {$x2 + $hw}]
    }

    # Top-plate port
    set middle [expr {($columns - 1) * $px / 2.0}]
    caparray_rect metal7 [expr {$middle - $top_strap}] $top_row [expr {$middle + $top_strap}] [expr {$outer_top + $top_strap}]
    caparray_label TOP metal7 [expr {$middle - $top_strap}] $outer_top [expr {$middle + $top_strap}] [expr {$outer_top + $top_strap}] 1

    # Buses
    # Each track leaves the array on Metal3 and turns to Metal2 past the
    # ring, so that the Metal3 of a feed lies wholly in its channel and only
    # Metal2 runs under the buses. Neighbouring tracks turn at two heights,
    # since their via pads are wider than the track pitch allows side by
    # side.
    set bus_top [expr {$outer_bottom - 2 * $turn_step - $pad - $metal5_space}]
    for {set group 0} {$group < $count} {incr group} {
        set port [lindex $ports $group]
        if {![dict exists $taps $group]} {
            error "group $port has no units"
        }
        set y [expr {$bus_top - $group * $bus_pitch - $bus_width / 2.0}]
        set tracks [dict create]
        foreach tap [dict get $taps $group] {
            lassign $tap x from slot
            if {![dict exists $tracks $x] || $from > [lindex [dict get $tracks $x] 0]} {
                dict set tracks $x [list $from $slot]
            }
        }
        dict for {x entry} $tracks {
            lassign $entry from slot
            set turn [expr {$outer_bottom - $turn_step * (1 + $slot % 2) + $pad}]
            set id [format %.0f [expr {$x * 1000}]]
            caparray_rect metal3 [expr {$x - 0.1}] $turn [expr {$x + 0.1}] $from
            box {*}[lmap value [list [expr {$x - 0.1}] [expr {$turn + 0.25}] [expr {$x + 0.1}] [expr {$turn + 0.45}]] {format %.3fum $value}]
            label $port c metal3
            caparray_place via_m2m3 $x $turn via_m2m3_turn_$id
            caparray_rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $turn
            foreach via {via_m2m3 via_m3m4} {
                caparray_place $via $x $y ${via}_bus_$id
            }
        }
        set right [tcl::mathfunc::max {*}[dict keys $tracks]]
        caparray_rect metal4 $outer_left [expr {$y - $bus_width / 2.0}] [expr {$right + $pad}] [expr {$y + $bus_width / 2.0}]
        caparray_label $port metal4 $outer_left [expr {$y - $bus_width / 2.0}] [expr {$outer_left + $bus_width}] [expr {$y + $bus_width / 2.0}] [expr {$group + 2}]
    }
    set outer_bottom [expr {$bus_top - $count * $bus_pitch}]
    property FIXED_BBOX [lmap value [list $outer_left $outer_bottom $outer_right [expr {$outer_top + $top_strap}]] {format %.3f $value}]
}
