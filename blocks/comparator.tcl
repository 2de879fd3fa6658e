package require fietile

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root leaf draw.tcl]
source [file join $root sizing table.tcl]
source [file join $root blocks route.tcl]

namespace eval comparator {
    namespace path ::route
    variable generator blocks/comparator.tcl
    variable tile 0.5

    # Routing grid
    # Metal2 runs vertically and Metal3 horizontally. Two Metal2 verticals
    # of different nets keep a via pad and the Metal2 spacing apart, and
    # so do the Metal3 tracks.
    variable track_pitch 0.65

    # Finger slots
    # Each slot holds an NMOS finger below the channel, a PMOS finger above
    # it, or both when their columns carry the same nets or the tracks are
    # ordered so that their verticals miss each other. Slot 0 sits on the
    # axis. The others are given for the left of the axis, the P side, and
    # drawn again mirrored on the right with P and N swapped. A device is
    # {left gate right}, and a column on VSS or VDD is tied by Metal1 to its
    # tap strip. The clock inverter's fingers have CLKB on opposite columns,
    # so that LP and LN each face one CLKB column across the axis. The cross
    # pull-down pullnx sits next to the latch, which keeps the LN bridge to
    # its gate inside the CLKB shields.
    variable slot_pitch 2.0
    variable slots {
        0 {clockbn {CLKB CLK VSS}  clockbp {VDD CLK CLKB}}
        1 {latchnp {VSS LN LP}     latchpp {XP LN LP}}
        2 {pullnx {DP LN VSS}      resetp {DP CLK VDD}}
        3 {latchrp {LP CLKB VSS}   latchinp {VDD DP XP}}
        4 {pullp {VSS LP DP}       {}}
        5 {dummyp {LP CLK LP}      {}}
        6 {buffern1 {VSS LP BP}    bufferp1 {VDD LP BP}}
        7 {buffern2 {VSS BP OUTP}  bufferp2 {VDD BP OUTP}}
    }

    # Channel tracks from the NMOS row up, for the left of the axis
    # The right of the axis gives each track to the mirrored net, so that a
    # net and its mirror image see the same neighbours. The latch's LP and
    # LN each reach the other side only for the gates of the cross-coupled
    # pair and of the cross pull-downs, and they cross the axis on bridge
    # tracks of their own. The two bridges can't share a track, so each
    # lies between two CLKB shield tracks that span both, and LP and LN see
    # the same nets above and below. A PMOS vertical comes down to its track
    # past the NMOS verticals that end below it, which puts CLKB and LP
    # under DP.
    variable tracks {
        LP 1
        CLKB 6
        XP 7
        CLK 8
        BP 9
        OUTP 10
        DP 11
    }
    variable bridges {
        LP 3
        LN 5
    }
    variable shields {
        CLKB {0 2 4}
    }
}

# Fingers

proc comparator::finger {leaf device nets x y} {
    set column_y [route::finger $leaf $device $nets $x $y]
    set supply [expr {$device eq "hvp" ? "VDD" : "VSS"}]
    lassign $nets left_net - right_net

    # Axis stub
    # A finger on the axis with a signal on one column and the supply on the
    # other would give its signal vertical to one side only. A Metal2 stub of
    # the same net over the supply column, with no via down, gives LP and LN
    # the same neighbour.
    if {$x == 0 && ($left_net eq $supply) != ($right_net eq $supply)} {
        set net [expr {$left_net eq $supply ? $right_net : $left_net}]
        set side [expr {$left_net eq $supply ? -1 : 1}]
        pin $net [expr {$side * 0.59}] $column_y
    }
}

# Channel

# The track of a net's pin at x, on its own side or on its bridge
proc comparator::track_of {net x} {
    variable tracks
    variable bridges
    set home [expr {$x < 0 ? $net : [other_side $net]}]
    if {[dict exists $tracks $home]} {
        return [dict get $tracks $home]
    }
    if {[dict exists $bridges $net]} {
        return [dict get $bridges $net]
    }
    error "comparator::route_channel: the net $net has no track at x = $x"
}

# Each pin's vertical runs to its track, and each track runs between its
# outermost pins. A shield track takes a via from every vertical of its net
# that passes it. A bridge joins its net's own side through a via on the
# PMOS vertical nearest the axis, which passes the bridge on its way down.
# A vertical that ends on the bridge nearer its row runs on to the other
# bridge, as its mirror image does, unless the other row's vertical of its
# net at the same x already continues it.
proc comparator::route_channel {base} {
    namespace upvar ::route pins pins
    variable bridges
    variable shields
    variable track_pitch
    set near [expr {$base + [tcl::mathfunc::min {*}[dict values $bridges]] * $track_pitch}]
    set far [expr {$base + [tcl::mathfunc::max {*}[dict values $bridges]] * $track_pitch}]
    dict for {net points} $pins {
        set runs [dict create]
        foreach point $points {
            lassign $point x pin_y
            set y [expr {$base + [track_of $net $x] * $track_pitch}]
            set end $y
            if {[dict exists $bridges $net] && [track_of $net $x] == [dict get $bridges $net]} {
                set end [expr {$pin_y < $y ? $far : $near}]
                foreach other $points {
                    lassign $other other_x other_y
                    if {$other_x == $x && ($other_y < $y) != ($pin_y < $y)} {
                        set end $y
                    }
                }
            }
            vertical $net $x $pin_y $end
            stack $x $y metal2 metal3
            dict lappend runs $y $x
            if {[dict exists $shields $net]} {
                foreach track [dict get $shields $net] {
                    set shield_y [expr {$base + $track * $track_pitch}]
                    if {$shield_y > min($pin_y, $y) && $shield_y < max($pin_y, $y)} {
                        stack $x $shield_y metal2 metal3
                        dict lappend runs $shield_y $x
                    }
                }
            }
        }
        if {[dict exists $bridges $net]} {
            set y [expr {$base + [dict get $bridges $net] * $track_pitch}]
            set join ""
            foreach point $points {
                lassign $point x pin_y
                if {[track_of $net $x] != [dict get $bridges $net] && $pin_y > $y
                        && ($join eq "" || abs($x) < abs($join))} {
                    set join $x
                }
            }
            if {$join eq ""} {
                error "comparator::route_channel: no PMOS vertical of $net passes its bridge"
            }
            stack $join $y metal2 metal3
            dict lappend runs $y $join
        }
        dict for {y xs} $runs {
            set xs [lsort -real $xs]
            if {[lindex $xs 0] != [lindex $xs end]} {
                wire metal3 [lindex $xs 0] $y [lindex $xs end] $y
            }
        }
    }
}

proc comparator::track_y {base net x} {
    variable track_pitch
    return [expr {$base + [track_of $net $x] * $track_pitch}]
}

# Mirror of a net name about the axis
proc comparator::other_side {net} {
    return [string map {LP LN LN LP DP DN DN DP XP XN XN XP BP BN BN BP OUTP OUTN OUTN OUTP} $net]
}

# The x of a column or gate of a device in the slot table, on the left of
# the axis
proc comparator::slot_x {device net} {
    variable slots
    variable slot_pitch
    dict for {slot devices} $slots {
        foreach {name nets} $devices {
            if {$name eq $device && $net in $nets} {
                return [expr {-$slot * $slot_pitch + ([lsearch $nets $net] - 1) * 0.59}]
            }
        }
    }
    error "comparator: no device $device on $net in the slot table"
}

# Rows

proc comparator::rows {nleaf pleaf} {
    variable slots
    variable slot_pitch
    variable tracks
    variable track_pitch
    variable tile

    set count [expr {[dict size $slots] - 1}]
    set half [expr {($count + 1) * $slot_pitch}]
    set nrow 0.0
    set base [expr {$nrow + 2.5}]
    variable bridges
    set top_track [expr {$base + [tcl::mathfunc::max {*}[dict values $tracks] {*}[dict values $bridges]] * $track_pitch}]
    set prow [expr {ceil(($top_track + 0.5) / $tile) * $tile}]

    dict for {slot devices} $slots {
        lassign $devices nname nnets pname pnets
        foreach side [expr {$slot == 0 ? {1} : {-1 1}}] {
            set x [expr {$side * $slot * $slot_pitch}]
            if {$nname ne ""} {
                set nets $nnets
                if {$side > 0 && $slot > 0} {
                    set nets [lreverse [lmap net $nets {other_side $net}]]
                }
                finger $nleaf hvn $nets $x $nrow
            }
            if {$pname ne ""} {
                set nets $pnets
                if {$side > 0 && $slot > 0} {
                    set nets [lreverse [lmap net $nets {other_side $net}]]
                }
                finger $pleaf hvp $nets $x $prow
            }
        }
    }

    # Tap strips and the PMOS row's NWell
    set x1 [expr {-$half}]
    set x2 $half
    tap_row ptap_strip $x1 $x2 [expr {$nrow - 1.0}]
    tap_row ntap_strip $x1 $x2 [expr {$prow + 2.5}]
    paint_box nwell [expr {$x1 - 0.62}] [expr {$prow - 0.62}] [expr {$x2 + 0.62}] [expr {$prow + 3.62}]
    return [list $base $prow $half]
}

# Lower region

# Label box of a port in a cell, in microns. Reading another cell loads it,
# so the block is loaded again after.
proc comparator::port_box {cell port} {
    load $cell
    box values 0 0 0 0
    findlabel $port
    set area [box values]
    load comparator
    if {$area eq {0 0 0 0}} {
        error "comparator: the cell $cell has no port $port"
    }
    return $area
}

proc comparator::fixed_box {cell} {
    load $cell
    set area [property FIXED_BBOX]
    load comparator
    if {[llength $area] != 4} {
        error "comparator: the cell $cell has no abutment box"
    }
    return $area
}

# Places a ringed cell with its inner cell centred on x and the ring's top
# at y. Returns the inner cell's origin.
proc comparator::place_ringed {cell x top} {
    lassign [fixed_box $cell] x1 y1 x2 y2
    lassign [fixed_box ${cell}_ring] - - - ring_top
    set origin_x [snap [expr {$x - ($x1 + $x2) / 2}]]
    set origin_y [snap [expr {$top - $ring_top}]]
    leaf::place ${cell}_ring $origin_x $origin_y
    return [list $origin_x $origin_y]
}

# The y of a row cell's bus in the block, from its port label
proc comparator::bus_y {cell port origin} {
    lassign [port_box $cell $port] - y1 - y2
    return [expr {[lindex $origin 1] + ($y1 + $y2) / 2}]
}

# A route of Metal3 runs and Metal2 verticals through the given points,
# with a via at each corner.
proc comparator::route {net args} {
    set points $args
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        if {$y1 == $y2} {
            wire metal3 $x1 $y1 $x2 $y2
        } elseif {$x1 == $x2} {
            vertical $net $x1 $y1 $y2
        } else {
            error "comparator::route: $net from $x1 $y1 to $x2 $y2 is neither horizontal nor vertical"
        }
        if {$i > 0} {
            stack $x1 $y1 metal2 metal3
        }
    }
}

proc comparator::port_label {name layer x y index} {
    paint_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box [um [expr {$x - 0.08}]] [um [expr {$y - 0.08}]] [um [expr {$x + 0.08}]] [um [expr {$y + 0.08}]]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Cells

# The sizes that the layout can draw, checked before anything is written
proc comparator::check_sizes {sizes} {
    foreach name {cmp_nfinger_w cmp_nfinger_l cmp_pfinger_w cmp_pfinger_l cmp_pair_w cmp_pair_fingers cmp_tail_ratio cmp_cint_side} {
        if {![dict exists $sizes $name]} {
            error "comparator: the sizes table gives no $name"
        }
    }
    set nleaf [fie::finger_name hvn [dict get $sizes cmp_nfinger_w] [dict get $sizes cmp_nfinger_l]]
    set pleaf [fie::finger_name hvp [dict get $sizes cmp_pfinger_w] [dict get $sizes cmp_pfinger_l]]
    set ratio [dict get $sizes cmp_tail_ratio]
    if {$ratio != round($ratio) || $ratio < 1} {
        error "comparator: cmp_tail_ratio = $ratio is not a whole number of at least 1"
    }

    # The rows and the clock switch place their vias for the 1.0/0.6 um
    # finger leaves, whose columns and gate pad they read as fixed numbers.
    foreach leaf [list $nleaf $pleaf] {
        set geometry [fie::finger_geometry comparator $leaf]
        if {[dict get $geometry pitch] != 0.98 || [dict get $geometry height] != 2.0 || [dict get $geometry middle] != 0.87} {
            error "comparator: the layout is drawn for 1.0/0.6 um fingers, the sizes table asks for $leaf"
        }
    }

    # Pair
    # The pair is drawn of NMOS fingers in AABB order, and its dummies are
    # the same fingers, as the schematic lists them.
    set fingers [dict get $sizes cmp_pair_fingers]
    if {$fingers != round($fingers) || $fingers < 2 || int(round($fingers)) % 2 != 0} {
        error "comparator: cmp_pair_fingers = $fingers, the pair is drawn in AABB order, which needs an even number of fingers"
    }
    set width [dict get $sizes cmp_pair_w]
    set finger_width [dict get $sizes cmp_nfinger_w]
    if {abs($width - $fingers * $finger_width) > 1e-6} {
        error "comparator: cmp_pair_w = $width is not cmp_pair_fingers = $fingers fingers of cmp_nfinger_w = $finger_width"
    }
    return [list $nleaf $pleaf]
}

proc comparator::cells {output sizes} {
    lassign [check_sizes $sizes] nleaf pleaf
    set ratio [dict get $sizes cmp_tail_ratio]
    set side [dict get $sizes cmp_cint_side]
    foreach leaf [list $nleaf $pleaf ptap_strip ntap_strip] {
        load $leaf
    }

    # Pair, tail mirror and clock switch, each in its own ring
    # The pair is AABB rather than ABBA. Either output empties both
    # integration nodes, and their edge cancels on the top plates only as
    # far as DP couples to INP as DN does to INN. ABBA gave A the two end
    # drains and put DB's bus between DA's and S, 0.20 fF from DP to INP
    # against 0.06 fF from DN to INN, while AABB is its own mirror image.
    fie::pair cmp_pair -dev hvn -w [dict get $sizes cmp_nfinger_w] -l [dict get $sizes cmp_nfinger_l] \
        -nf [expr {int(round([dict get $sizes cmp_pair_fingers]))}] -style AABB -dummies 1 -dir $output
    fie::ring cmp_pair -type ptap -width 0.5 -net VSS -dir $output
    fie::mirror cmp_mirror -dev hvn -w [dict get $sizes cmp_nfinger_w] -l [dict get $sizes cmp_nfinger_l] \
        -ratio [list 1 [expr {int(round($ratio))}]] -style centroid -dir $output
    fie::ring cmp_mirror -type ptap -width 0.5 -net VSS -dir $output

    fie::new_cell cmp_clock
    leaf::place $nleaf 0 0
    leaf::abutment_box 0 0 0.98 2.0
    fie::save_cell comparator cmp_clock $output blocks/comparator.tcl
    fie::ring cmp_clock -type ptap -width 0.5 -net VSS -dir $output

    leaf::cmim cmp_cint -w $side -l $side -dir $output
    return [list $nleaf $pleaf]
}

# Rings, capacitors and their routes below the NMOS row. The pair, the
# clock switch and the tail mirror stand on the axis, one ring under the
# other, and the integration capacitors stand below them, one on each
# side. Returns the pins that reach the channel from below.
proc comparator::lower {strip_bottom} {
    variable tile

    # Rings on the axis
    set gap 1.0
    set pair [place_ringed cmp_pair 0 [expr {$strip_bottom - $gap}]]
    lassign [fixed_box cmp_pair_ring] - pair_low - pair_high
    set pair_bottom [expr {[lindex $pair 1] + $pair_low}]
    set clock [place_ringed cmp_clock 0 [expr {$pair_bottom - $gap}]]
    lassign [fixed_box cmp_clock_ring] - clock_low
    set clock_bottom [expr {[lindex $clock 1] + $clock_low}]
    set mirror [place_ringed cmp_mirror 0 [expr {$clock_bottom - $gap}]]
    lassign [fixed_box cmp_mirror_ring] mirror_left mirror_low mirror_right
    set mirror_bottom [expr {[lindex $mirror 1] + $mirror_low}]
    set mirror_half [expr {($mirror_right - $mirror_left) / 2}]

    # Substrate ties joined on Metal1 along the axis
    paint_box metal1 -0.5 [expr {[lindex $pair 1] + $pair_high}] 0.5 $strip_bottom
    paint_box metal1 -0.5 [expr {[lindex $clock 1] + [lindex [fixed_box cmp_clock_ring] 3]}] 0.5 $pair_bottom
    paint_box metal1 -0.5 [expr {[lindex $mirror 1] + [lindex [fixed_box cmp_mirror_ring] 3]}] 0.5 $clock_bottom

    # Pair
    # Each bus leaves on Metal3 from near its end, DA and R to the left, DB
    # and S to the right.
    lassign [fixed_box cmp_pair] x1 - x2
    set pair_exit [expr {($x2 - $x1) / 2 - ([lindex [port_box cmp_pair DA] 0] - $x1) - 0.2}]
    lassign [fixed_box cmp_pair_ring] ring_left - ring_right
    set pair_ring [expr {[lindex $pair 0] + $ring_left + $tile / 2}]
    foreach port {DA DB S R GA GB} {
        set y($port) [bus_y cmp_pair $port $pair]
    }
    stack [expr {-$pair_exit}] $y(R) metal2 metal3
    wire metal3 [expr {-$pair_exit}] $y(R) $pair_ring $y(R)
    stack $pair_ring $y(R) metal1 metal3

    # Clock switch, TAILM on its left column and TAIL on its right
    # TAIL comes down from the pair's S bus on the axis and TAILM goes down
    # to the mirror's D1 bus on Metal4 beside it, over the rings and the
    # buses between, so that neither passes one integration node closer
    # than the other.
    set column_y [expr {[lindex $clock 1] + 0.87}]
    set gate_y [expr {[lindex $clock 1] + 1.635}]
    set centre [expr {[lindex $clock 0] + 0.49}]
    set tail_x [expr {$centre + 0.59}]
    set tailm_x [expr {$centre - 0.59}]
    set d1 [bus_y cmp_mirror D1 $mirror]
    set source_x [expr {[lindex $pair 0] + ($x1 + $x2) / 2}]
    stack $tail_x $column_y metal1 metal4
    stack $source_x $y(S) metal2 metal4
    wire metal4 $source_x $y(S) $source_x $column_y
    wire metal4 $source_x $column_y $tail_x $column_y
    stack $tailm_x $column_y metal1 metal4
    stack $tailm_x $d1 metal2 metal4
    wire metal4 $tailm_x $d1 $tailm_x $column_y
    stack $centre $gate_y metal1 metal3
    lassign [fixed_box cmp_mirror] mx1 - mx2
    set mirror_exit [expr {($mx2 - $mx1) / 2 - ([lindex [port_box cmp_mirror D1] 0] - $mx1) - 0.2}]

    # Mirror's S and R buses to its ring on the right
    set mirror_ring [expr {$mirror_half - 0.25}]
    foreach port {S R} {
        set bus [bus_y cmp_mirror $port $mirror]
        stack $mirror_exit $bus metal2 metal3
        wire metal3 $mirror_exit $bus $mirror_ring $bus
        stack $mirror_ring $bus metal1 metal3
    }

    # CLK comes up to the dummies' gate columns on both sides
    set clock_rise [expr {-[slot_x dummyp CLK]}]
    route CLK [expr {-$clock_rise}] $gate_y $clock_rise $gate_y
    set pins {}
    foreach x [list [expr {-$clock_rise}] $clock_rise] {
        stack $x $gate_y metal2 metal3
        lappend pins CLK $x $gate_y
    }

    # Integration capacitors
    # The top plate comes to its stack on TopMetal1, 2 um off the bottom
    # plate, and the bottom plate goes down to VSS on a Metal5 strip the
    # same way, as in the via check cell. Each riser runs up beside the
    # rings into its pull-down's drain column, and steps across on Metal3
    # under the NMOS row when a ring is wider than that column.
    lassign [fixed_box cmp_cint] cx1 cy1 cx2 cy2
    set half [expr {($cx2 - $cx1) / 2}]
    set pull [expr {-[slot_x pullp DP]}]
    set pair_half [expr {($ring_right - $ring_left) / 2}]
    set rise [expr {max($pull, $mirror_half + 0.3, $pair_half + 0.3, $half + 0.3)}]
    set stack_y [expr {$mirror_bottom - $gap}]
    set centre_y [expr {$stack_y - 2.0 - $half}]
    set plate_y [expr {$centre_y - $half - 2.0}]
    set step_y [expr {$strip_bottom - 0.5}]
    foreach side {-1 1} net {DP DN} bus {DA DB} {
        set x [expr {$side * $rise}]
        leaf::place cmp_cint $x $centre_y
        paint_box metal6 [expr {$x - 0.82}] $centre_y [expr {$x + 0.82}] $stack_y
        stack $x $stack_y metal2 metal6
        paint_box metal5 [expr {$x - 0.2}] $centre_y [expr {$x + 0.2}] $plate_y
        stack $x $plate_y metal1 metal5
        set pin_x [expr {$side * $pull}]
        set exit [expr {$side * $pair_exit}]
        stack $exit $y($bus) metal2 metal3
        route $net $exit $y($bus) $x $y($bus) $x $stack_y
        if {$pin_x == $x} {
            lappend pins $net $x $stack_y
        } else {
            route $net $x $y($bus) $x $step_y $pin_x $step_y
            stack $pin_x $step_y metal2 metal3
            lappend pins $net $pin_x $step_y
        }
    }
    paint_box metal1 [expr {-$rise - 0.2}] [expr {$plate_y - 0.2}] [expr {$rise + 0.2}] [expr {$plate_y + 0.2}]
    paint_box metal1 -0.5 $plate_y 0.5 $mirror_bottom

    # Ports of the lower region
    port_label INP metal2 [expr {-$pair_exit + 0.5}] $y(GA) 1
    port_label INN metal2 [expr {$pair_exit - 0.5}] $y(GB) 2
    port_label IBIAS metal2 [expr {-$mirror_exit + 0.5}] [bus_y cmp_mirror G $mirror] 6
    return $pins
}

# The outermost pin of a net in the channel
proc comparator::channel_end {net end} {
    namespace upvar ::route pins pins
    set xs [lmap point [dict get $pins $net] {lindex $point 0}]
    return [tcl::mathfunc::$end {*}$xs]
}

# A build that stops part way removes what it wrote, so that no
# half-drawn block is left for a later step to read.
proc comparator::build {output gds {table ""}} {
    set before [glob -nocomplain -directory $output *]
    set had_gds [file exists $gds]
    if {[catch {draw $output $gds $table} message options]} {
        foreach file [glob -nocomplain -directory $output *] {
            if {$file ni $before} {
                file delete $file
            }
        }
        if {!$had_gds} {
            file delete $gds
        }
        return -options $options $message
    }
}

proc comparator::draw {output gds table} {
    variable generator
    variable tile
    route::reset
    if {$table eq ""} {
        set table [file join $::root sizing sar_front.sizes]
    }
    addpath [file join $::root build leaf]
    set sizes [table::read $table]
    check_sizes $sizes
    file mkdir $output [file dirname $gds]
    lassign [cells $output $sizes] nleaf pleaf

    fie::new_cell comparator
    lassign [rows $nleaf $pleaf] base prow half
    foreach {net x y} [lower -1.0] {
        pin $net $x $y
    }
    route_channel $base

    # Ports of the rows
    set edge [expr {-$half + $tile / 2}]
    set clock_end [channel_end CLK min]
    set outp_end [channel_end OUTP min]
    set outn_end [channel_end OUTN max]
    port_label CLK metal3 $clock_end [track_y $base CLK $clock_end] 3
    port_label OUTP metal3 $outp_end [track_y $base OUTP $outp_end] 4
    port_label OUTN metal3 $outn_end [track_y $base OUTN $outn_end] 5
    port_label VDD metal1 $edge [expr {$prow + 2.5 + $tile / 2}] 7
    port_label VSS metal1 $edge [expr {-1.0 + $tile / 2}] 8

    fie::save_cell comparator comparator $output $generator
    fie::write_gds comparator $gds
}

if {[info exists argv] && [file tail [lindex $argv end-2]] eq "comparator.tcl"} {
    set status [catch {comparator::build [lindex $argv end-1] [lindex $argv end]} message]
    if {$status} {
        puts "comparator.tcl: $message"
        exit 1
    }
    quit -noprompt
}
