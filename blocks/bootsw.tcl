package require fietile

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root leaf draw.tcl]
source [file join $root sizing table.tcl]
source [file join $root blocks route.tcl]

namespace eval bootsw {
    namespace path ::route
    variable generator blocks/bootsw.tcl
    variable tile 0.5
    variable pad 0.2

    # Buses of a row cell are as wide as a via pad and 0.7 um apart, as in
    # the package's rows. Channel tracks are a via pad and the Metal3
    # spacing apart.
    variable bus_pitch 0.7
    variable bus_offset 0.5
    variable track_pitch 0.65
    variable slot_pitch 2.0

    # Devices of the schematic, each with its finger count in the sizes
    # table and its nets as {drain gate source}
    variable devices {
        switch    {hvn bs_switch_fingers     VIN GATE VOUT}
        input     {hvn bs_input_fingers      VIN GATE BOTTOM}
        discharge {hvn bs_discharge_fingers  GATE CONTROL BOTTOM}
        bottom    {hvn bs_bottom_fingers     BOTTOM LATE VSS}
        connect   {hvp bs_connect_fingers    GATE CONTROL PLATE}
        charge    {hvp bs_charge_fingers     PLATE GATE REFILL}
        refill    {hvp bs_refill_fingers     REFILL REFILLB VDD}
        passn     {hvn bs_passn_fingers      CONTROL TRACK BOTTOM}
        passp     {hvp bs_passp_fingers      CONTROL TRACKB BOTTOM}
        release   {hvp bs_release_fingers    CONTROL TRACK VDD}
        chain1n   {hvn bs_inverter_n_fingers SAMPLEB SAMPLE VSS}
        chain1p   {hvp bs_inverter_p_fingers SAMPLEB SAMPLE VDD}
        chain2n   {hvn bs_inverter_n_fingers DELAYED SAMPLEB VSS}
        chain2p   {hvp bs_inverter_p_fingers DELAYED SAMPLEB VDD}
        chain3n   {hvn bs_inverter_n_fingers TRACKB DELAYED VSS}
        chain3p   {hvp bs_inverter_p_fingers TRACKB DELAYED VDD}
        chain4n   {hvn bs_inverter_n_fingers TRACK TRACKB VSS}
        chain4p   {hvp bs_inverter_p_fingers TRACK TRACKB VDD}
        chain5n   {hvn bs_late_n_fingers     LATE TRACK VSS}
        chain5p   {hvp bs_late_p_fingers     LATE TRACK VDD}
        nandp1    {hvp bs_inverter_p_fingers REFILLB SAMPLEB VDD}
        nandp2    {hvp bs_inverter_p_fingers REFILLB LATE VDD}
        nandn1    {hvn bs_nand_n_fingers     REFILLB LATE STACK}
        nandn2    {hvn bs_nand_n_fingers     STACK SAMPLEB VSS}
    }

    # The bottom reset row, one island in its own ring. Its buses on the
    # gate side and on the column side are listed from the row outwards,
    # its VSS columns reach the ring on Metal1, and the buses in exits run
    # out to the right edge.
    variable reset {
        members {bottom}
        gate_side {LATE} column_side {BOTTOM} ties {VSS}
        exits {BOTTOM}
    }

    # Logic stages from the left, each an NMOS and a PMOS device that share
    # slots, the first finger of each in the first slot
    variable stages {
        {passn release}
        {{} passp}
        {{} refill}
        {nandn1 nandp2}
        {nandn2 nandp1}
        {chain1n chain1p}
        {chain2n chain2p}
        {chain3n chain3p}
        {chain4n chain4p}
        {chain5n chain5p}
    }

    # Capacitors of the sample phases, each with its top-plate net and the
    # size that sets its side, in two rows from the logic up
    variable capacitors {
        {{SAMPLEB bs_edge_side} {DELAYED bs_edge_side} {TRACKB bs_edge_side}}
        {{TRACK bs_edge_side} {REFILLB bs_edge_side} {LATE bs_late_side}}
    }

    variable risers {}
    variable boxes {}
    variable cells {}
}

proc bootsw::contact {x y} {
    variable pad
    paint_box metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_box metal2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_box m2c [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A port label over a patch of metal
proc bootsw::port_label {name layer x1 y1 x2 y2 index} {
    paint_box $layer $x1 $y1 $x2 $y2
    cell_port $name $layer $x1 $y1 $x2 $y2 $index
}

# A port label over metal that is already drawn
proc bootsw::cell_port {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Sizes

# The leaves, finger counts and capacitor sides that the layout draws,
# checked before anything is written
proc bootsw::check_sizes {sizes} {
    variable devices
    foreach name {bs_finger_width bs_length bs_cb_side bs_edge_side bs_late_side} {
        if {![dict exists $sizes $name]} {
            error "bootsw: the sizes table gives no $name"
        }
    }

    # The table gives lengths in metres.
    set width [expr {[dict get $sizes bs_finger_width] * 1e6}]
    set length [expr {[dict get $sizes bs_length] * 1e6}]
    set leaves [dict create \
        hvn [fie::finger_name hvn $width $length] \
        hvp [fie::finger_name hvp $width $length]]

    # The rows place their vias for the 1.0/0.6 um finger leaves, whose
    # columns and gate pad they read as fixed numbers.
    foreach leaf [dict values $leaves] {
        set geometry [fie::finger_geometry bootsw $leaf]
        if {[dict get $geometry pitch] != 0.98 || [dict get $geometry height] != 2.0 || [dict get $geometry middle] != 0.87} {
            error "bootsw: the layout is drawn for 1.0/0.6 um fingers, the sizes table asks for $leaf"
        }
    }

    set counts [dict create]
    dict for {device spec} $devices {
        set name [lindex $spec 1]
        if {![dict exists $sizes $name]} {
            error "bootsw: the sizes table gives no $name"
        }
        set count [dict get $sizes $name]
        if {$count != round($count) || $count < 1} {
            error "bootsw: $name = $count is not a whole number of at least 1"
        }
        set total [string map {_fingers _w} $name]
        if {[dict exists $sizes $total] && abs([dict get $sizes $total] - $count * [dict get $sizes bs_finger_width]) > 1e-12} {
            error "bootsw: $total = [dict get $sizes $total] is not $name = $count fingers of bs_finger_width = [dict get $sizes bs_finger_width]"
        }
        dict set counts $device [expr {int(round($count))}]
    }

    set sides [dict create]
    foreach name {bs_cb_side bs_edge_side bs_late_side} {
        dict set sides $name [format %.6g [expr {[dict get $sizes $name] * 1e6}]]
    }
    return [dict create leaves $leaves counts $counts sides $sides]
}

# Rows of fingers

# The columns and gates of an island of devices from the left. The first
# device starts on the net that makes it end on the one it shares with the
# second, and each further device starts where the one before it ended. A
# lone device starts on first, or else on its drain.
proc bootsw::island {names counts {first ""}} {
    variable devices
    set columns {}
    set gates {}
    foreach name $names next [lrange $names 1 end] {
        lassign [dict get $devices $name] - - drain gate source
        set count [dict get $counts $name]
        if {[llength $columns] == 0} {
            set start [expr {$first eq "" ? $drain : $first}]
            if {$start ni [list $drain $source]} {
                error "bootsw: $name can't start on $start, which is neither its drain nor its source"
            }
            if {$next ne ""} {
                lassign [dict get $devices $next] - - next_drain - next_source
                set shared [lindex [lmap net [list $drain $source] {
                    expr {$net in [list $next_drain $next_source] ? $net : [continue]}
                }] 0]
                if {$shared eq ""} {
                    error "bootsw: $name and $next share no net, so they can't share a diffusion column"
                }
                set other [expr {$shared eq $drain ? $source : $drain}]
                set start [expr {$count % 2 ? $other : $shared}]
            }
            lappend columns $start
        } elseif {[lindex $columns end] ni [list $drain $source]} {
            error "bootsw: $name can't share a column with the device before it, which ends on [lindex $columns end]"
        }
        set net [lindex $columns end]
        for {set i 0} {$i < $count} {incr i} {
            set net [expr {$net eq $drain ? $source : $drain}]
            lappend columns $net
            lappend gates $gate
        }
    }
    return [list $columns $gates]
}

# Bus levels of one side. Each net takes the first level from the row
# outwards where its span, with any exit to an edge, clears the nets
# already there.
proc bootsw::levels {nets spans} {
    set taken {}
    set levels [dict create]
    foreach net $nets {
        if {![dict exists $spans $net]} {
            error "bootsw: the bus $net has no column or gate in its row"
        }
        lassign [dict get $spans $net] low high
        set level 0
        while {$level < [llength $taken]} {
            set clear 1
            foreach other [lindex $taken $level] {
                lassign $other other_low other_high
                if {$low < $other_high + 0.3 && $other_low < $high + 0.3} {
                    set clear 0
                }
            }
            if {$clear} {
                break
            }
            incr level
        }
        if {$level == [llength $taken]} {
            lappend taken {}
        }
        lset taken $level [concat [lindex $taken $level] [list [list $low $high]]]
        dict set levels $net $level
    }
    return $levels
}

# Draws a row cell, gates up, and returns its box and, for each bus, its
# height and its span.
proc bootsw::row_cell {name spec leaves counts output} {
    variable generator
    variable devices
    variable tile
    variable pad
    variable bus_pitch
    variable bus_offset
    dict with spec {}
    set type [lindex [dict get $devices [lindex $members 0]] 0]
    set leaf [dict get $leaves $type]
    set geometry [fie::finger_geometry bootsw $leaf]
    set pitch [dict get $geometry pitch]
    set height [dict get $geometry height]
    set column_y [dict get $geometry middle]
    set gate_y [expr {([dict get $geometry gate_low] + [dict get $geometry gate_high]) / 2.0}]
    lassign [island $members $counts] columns gates
    set fingers [llength $gates]

    # Box across
    set content [expr {$fingers * $pitch + 2 * $pad}]
    set width [expr {ceil($content / $tile - 1e-9) * $tile}]
    set shift [snap [expr {($width - $content) / 2 + $pad}]]

    # Pins and the spans of the buses
    set pins [dict create]
    foreach net $columns index [lsearch -all $columns *] {
        dict lappend pins $net [expr {$shift + $index * $pitch}]
    }
    foreach net $gates index [lsearch -all $gates *] {
        dict lappend pins $net [expr {$shift + ($index + 0.5) * $pitch}]
    }
    set spans [dict create]
    dict for {net xs} $pins {
        set low [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
        set high [expr {$net in $exits ? $width : [tcl::mathfunc::max {*}$xs] + $pad}]
        dict set spans $net [list $low $high]
    }
    set bus_y [dict create]
    dict for {net level} [levels $gate_side $spans] {
        dict set bus_y $net [expr {$height + $bus_offset + $level * $bus_pitch}]
    }
    dict for {net level} [levels $column_side $spans] {
        dict set bus_y $net [expr {-$bus_offset - $level * $bus_pitch}]
    }
    foreach net [dict keys $pins] {
        if {![dict exists $bus_y $net] && $net ni $ties} {
            error "bootsw: the net $net of $name has no bus"
        }
    }
    set ys [dict values $bus_y]
    set bottom [expr {floor(min(0, [tcl::mathfunc::min {*}$ys] - $pad) / $tile + 1e-9) * $tile}]
    set top [expr {ceil(max($height, [tcl::mathfunc::max {*}$ys] + $pad) / $tile - 1e-9) * $tile}]

    fie::new_cell $name bootsw
    for {set i 0} {$i < $fingers} {incr i} {
        place $leaf [expr {$shift + $i * $pitch}] 0
    }

    # Columns
    # A tied column runs on Metal1 into the middle of the band of the ring,
    # one tile clear of the box.
    foreach net $columns index [lsearch -all $columns *] {
        set x [expr {$shift + $index * $pitch}]
        if {$net in $ties} {
            column $x $column_y [expr {$bottom - 1.5 * $tile}]
        } else {
            set y [dict get $bus_y $net]
            column $x $column_y $y
            contact $x $y
        }
    }

    # Gates
    foreach net $gates index [lsearch -all $gates *] {
        set x [expr {$shift + ($index + 0.5) * $pitch}]
        set y [dict get $bus_y $net]
        column $x $gate_y $y
        contact $x $y
    }

    # Buses and ports
    set buses [dict create]
    set index 0
    dict for {net y} $bus_y {
        lassign [dict get $spans $net] low high
        paint_box metal2 $low [expr {$y - $pad}] $high [expr {$y + $pad}]
        dict set buses $net [list $y $low $high]
        set label_x [expr {$net in $exits ? $high - 2 * $pad : $low}]
        cell_port $net metal2 $label_x [expr {$y - $pad}] [expr {$label_x + 2 * $pad}] [expr {$y + $pad}] [incr index]
    }
    leaf::abutment_box 0 [format %.3f $bottom] [format %.3f $width] [format %.3f $top]
    fie::save_cell bootsw $name $output $generator
    return [dict create box [list 0 $bottom $width $top] buses $buses]
}

# A Metal1 stub 0.16 um wide on x
proc bootsw::column {x y1 y2} {
    paint_box metal1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

# The core cell

# The switch row holds XMinput at its left end, then the switch, their
# gates joined by a Metal1 strap over the contacts. The strap is GATE's
# only wire. XMdischarge stands over the left end of the strap with its
# drains dropping onto it, and the plate well over the middle with the
# gates of XMcharge and the drain of XMconnect dropping onto it. XMinput's
# source climbs past the strap's end to XMdischarge's first column, which
# is BOTTOM. One ptap ring goes round the whole cell.
#
# The plate well takes a row of ntap tiles above its devices rather than
# a ring of its own. The well is PLATE, and its junction to the substrate
# loads the plate as a stray that the extracted netlist doesn't show, so
# the well is kept as small as its devices allow.
namespace eval bootsw {
    # Top of the diffusion of the 1.0/0.6 um leaves in the leaf's own frame
    variable diffusion_top 1.37

    # The plate well's NWell keeps 0.62 um from N+ diffusion and from
    # substrate ties in thick oxide (NW.d1, NW.f1), and its PMOS diffusion
    # 0.62 um inside it (NW.c1).
    variable well_space 0.62
}

proc bootsw::core_cell {leaves counts output} {
    variable generator
    variable tile
    variable pad
    variable bus_pitch
    variable bus_offset
    variable diffusion_top
    variable well_space
    set nleaf [dict get $leaves hvn]
    set pleaf [dict get $leaves hvp]
    set geometry [fie::finger_geometry bootsw $nleaf]
    set pitch [dict get $geometry pitch]
    set height [dict get $geometry height]
    set middle [dict get $geometry middle]
    set gate_low [dict get $geometry gate_low]
    set gate_high [dict get $geometry gate_high]
    set gate_y [expr {($gate_low + $gate_high) / 2.0}]

    lassign [island {input switch} $counts] columns gates
    if {[lsearch -all $columns BOTTOM] ne {0}} {
        error "bootsw: bs_input_fingers = [dict get $counts input], the layout joins XMinput's source to XMdischarge past the strap's end, which takes one finger"
    }
    lassign [island {discharge} $counts BOTTOM] discharge_columns discharge_gates
    lassign [island {connect charge} $counts] plate_columns plate_gates
    set fingers [llength $gates]

    # Across
    set content [expr {$fingers * $pitch + 2 * $pad}]
    set width [expr {ceil($content / $tile - 1e-9) * $tile}]
    set shift [snap [expr {($width - $content) / 2 + $pad}]]

    # The strap overlaps only the top of the gate pads, 0.41 um over the
    # contact columns, since lower down it couples more to VIN and VOUT.
    set strap_low [expr {$gate_high + 0.08}]
    set strap_high [expr {$strap_low + 0.16}]
    set strap_left [expr {$shift + 0.5 * $pitch - 0.13}]
    set strap_right [expr {$shift + ($fingers - 0.5) * $pitch + 0.13}]
    set first_gate [expr {$shift + 0.5 * $pitch}]

    # XMdischarge's columns stand over the switch's gates, from the first.
    set discharge_y $height
    set discharge_count [llength $discharge_gates]
    set discharge_end [expr {$first_gate + $discharge_count * $pitch}]
    if {$discharge_end > $strap_right} {
        error "bootsw: XMdischarge's [dict get $counts discharge] fingers reach past the switch's strap"
    }

    # The plate well keeps its spacing from XMdischarge's diffusion and
    # from the switch's.
    set plate_x [snap [expr {$discharge_end + 0.15 + 2 * $well_space + 0.15}]]
    set plate_y [expr {ceil(($diffusion_top + 2 * $well_space) / 0.05 - 1e-9) * 0.05}]
    set plate_end [expr {$plate_x + [llength $plate_gates] * $pitch}]
    if {$plate_x > $strap_right - 0.08} {
        error "bootsw: XMconnect's drain stands past the switch's strap"
    }
    foreach net $plate_gates index [lsearch -all $plate_gates *] {
        if {$net eq "GATE" && $plate_x + ($index + 0.5) * $pitch > $strap_right - 0.08} {
            error "bootsw: a gate of XMcharge stands past the switch's strap"
        }
    }
    set plate_gate_y [expr {$plate_y + $height - $gate_y}]

    # Heights of the buses over the rows
    set vin_y [expr {-$bus_offset}]
    set vout_y [expr {-$bus_offset - $bus_pitch}]
    set control_y [expr {$discharge_y + $height + $bus_offset}]
    set bottom_y [expr {$control_y + $bus_pitch}]
    set refill_y [expr {$plate_y + $height + $bus_offset}]
    set tie_y [expr {$refill_y + $pad + 0.3}]
    set tiles [expr {int(ceil(($plate_end - $plate_x + 0.5) / $tile - 1e-9))}]
    set tie_x [expr {$plate_x - 0.25}]
    set tie_end [expr {$tie_x + $tiles * $tile}]
    set well [list [expr {$plate_x - 0.15 - $well_space}] [expr {$plate_y + $height - $diffusion_top - $well_space}] \
        [expr {$plate_end + 0.15 + $well_space}] [expr {$tie_y + $tile + $well_space}]]
    set top [expr {ceil(max($bottom_y + $pad, [lindex $well 3] + $well_space - $tile) / $tile - 1e-9) * $tile}]
    set bottom [expr {floor(($vout_y - $pad) / $tile + 1e-9) * $tile}]

    # Rising nets, between XMdischarge and the plate well
    set control_x [snap [expr {$discharge_end + 0.5}]]
    set bottom_x [snap [expr {$control_x + 0.7}]]

    fie::new_cell bs_switch bootsw

    # Switch row
    for {set i 0} {$i < $fingers} {incr i} {
        place $nleaf [expr {$shift + $i * $pitch}] 0
    }
    foreach net $columns index [lsearch -all $columns *] {
        set x [expr {$shift + $index * $pitch}]
        switch -- $net {
            VIN {
                column $x $middle $vin_y
                contact $x $vin_y
            }
            VOUT {
                column $x $middle $vout_y
                contact $x $vout_y
            }
            BOTTOM {
                set jog [expr {$strap_high + 0.18}]
                column $x $middle [expr {$jog + 0.16}]
                paint_box metal1 [expr {$x - 0.08}] $jog [expr {$first_gate + 0.08}] [expr {$jog + 0.16}]
            }
        }
    }
    paint_box metal1 $strap_left $strap_low $strap_right $strap_high
    set vin_xs [lmap net $columns index [lsearch -all $columns *] {expr {$net eq "VIN" ? $shift + $index * $pitch : [continue]}}]
    set vout_xs [lmap net $columns index [lsearch -all $columns *] {expr {$net eq "VOUT" ? $shift + $index * $pitch : [continue]}}]
    paint_box metal2 0 [expr {$vin_y - $pad}] [expr {[lindex $vin_xs end] + $pad}] [expr {$vin_y + $pad}]
    paint_box metal2 [expr {[lindex $vout_xs 0] - $pad}] [expr {$vout_y - $pad}] $width [expr {$vout_y + $pad}]

    # XMdischarge
    for {set i 0} {$i < $discharge_count} {incr i} {
        place $nleaf [expr {$first_gate + $i * $pitch}] $discharge_y
    }
    foreach net $discharge_columns index [lsearch -all $discharge_columns *] {
        set x [expr {$first_gate + $index * $pitch}]
        if {$net eq "GATE"} {
            column $x [expr {($strap_low + $strap_high) / 2}] [expr {$discharge_y + $middle}]
        } else {
            column $x [expr {$index == 0 ? $strap_high + 0.18 : $discharge_y + $middle}] $bottom_y
            contact $x $bottom_y
        }
    }
    foreach index [lsearch -all $discharge_gates *] {
        set x [expr {$first_gate + ($index + 0.5) * $pitch}]
        column $x [expr {$discharge_y + $gate_y}] $control_y
        contact $x $control_y
    }
    paint_box metal2 [expr {$first_gate + 0.5 * $pitch - $pad}] [expr {$control_y - $pad}] [expr {$control_x + 0.1}] [expr {$control_y + $pad}]
    paint_box metal2 [expr {$first_gate - $pad}] [expr {$bottom_y - $pad}] [expr {$bottom_x + 0.1}] [expr {$bottom_y + $pad}]

    # Plate well
    for {set i 0} {$i < [llength $plate_gates]} {incr i} {
        place $pleaf [expr {$plate_x + $i * $pitch}] [expr {$plate_y + $height}] v
    }
    foreach net $plate_columns index [lsearch -all $plate_columns *] {
        set x [expr {$plate_x + $index * $pitch}]
        switch -- $net {
            GATE {
                column $x [expr {($strap_low + $strap_high) / 2}] [expr {$plate_y + $height - $middle}]
            }
            PLATE {
                column $x [expr {$plate_y + $height - $middle}] [expr {$tie_y + $tile / 2}]
            }
            REFILL {
                column $x [expr {$plate_y + $height - $middle}] $refill_y
                contact $x $refill_y
                paint_box metal2 [expr {$x - $pad}] [expr {$refill_y - $pad}] $width [expr {$refill_y + $pad}]
            }
        }
    }
    foreach net $plate_gates index [lsearch -all $plate_gates *] {
        set x [expr {$plate_x + ($index + 0.5) * $pitch}]
        if {$net eq "GATE"} {
            column $x [expr {($strap_low + $strap_high) / 2}] $plate_gate_y
        } else {
            contact $x $plate_gate_y
            paint_box metal2 $control_x [expr {$plate_gate_y - 0.1}] $x [expr {$plate_gate_y + 0.1}]
        }
    }
    for {set i 0} {$i < $tiles} {incr i} {
        place ntap_strip [expr {$tie_x + $i * $tile}] $tie_y
    }
    paint_box nwell {*}$well

    # CONTROL comes down the gap to XMconnect's gate.
    paint_box metal2 [expr {$control_x - 0.1}] [expr {$plate_gate_y - 0.1}] [expr {$control_x + 0.1}] $control_y

    # Ports
    set index 0
    foreach {net layer x y} [list \
            VIN metal2 0 $vin_y \
            VOUT metal2 [expr {$width - 2 * $pad}] $vout_y \
            GATE metal1 $strap_left [expr {($strap_low + $strap_high) / 2}] \
            CONTROL metal2 [expr {$control_x - 0.2}] $control_y \
            BOTTOM metal2 [expr {$bottom_x - 0.2}] $bottom_y \
            REFILL metal2 [expr {$width - 2 * $pad}] $refill_y \
            PLATE metal1 [expr {$tie_x + 0.1}] [expr {$tie_y + $tile / 2}]] {
        cell_port $net $layer $x [expr {$y - 0.08}] [expr {$x + 0.16}] [expr {$y + 0.08}] [incr index]
    }

    leaf::abutment_box 0 [format %.3f $bottom] [format %.3f $width] [format %.3f $top]
    fie::save_cell bootsw bs_switch $output $generator
    return [dict create box [list 0 $bottom $width $top] \
        vin $vin_y vout $vout_y refill $refill_y \
        control [list $control_x $control_y] bottom [list $bottom_x $bottom_y] \
        tie [list $tie_x $tie_end [expr {$tie_y + $tile / 2}]]]
}

# Slots and channel

# The nets of a finger as {left gate right}, flipped or not
proc bootsw::finger_nets {name flipped} {
    variable devices
    lassign [dict get $devices $name] - - drain gate source
    return [expr {$flipped ? [list $source $gate $drain] : [list $drain $gate $source]}]
}

# An NMOS and a PMOS finger may share a slot when their gates are one net
# and each column is one net on both or a supply on one, so that no two
# verticals of different nets stand at one x.
proc bootsw::compatible {nmos pmos} {
    if {$nmos eq "" || $pmos eq ""} {
        return 1
    }
    if {[lindex $nmos 1] ne [lindex $pmos 1]} {
        return 0
    }
    foreach index {0 2} {
        set n [lindex $nmos $index]
        set p [lindex $pmos $index]
        if {$n ne $p && $n ne "VSS" && $p ne "VDD"} {
            return 0
        }
    }
    return 1
}

# Slots from the left, each {NMOS PMOS} with the nets of each finger or {}
proc bootsw::slots {counts} {
    variable stages
    set slots {}
    foreach stage $stages {
        lassign $stage nmos pmos
        set ncount [expr {$nmos eq "" ? 0 : [dict get $counts $nmos]}]
        set pcount [expr {$pmos eq "" ? 0 : [dict get $counts $pmos]}]
        for {set i 0} {$i < max($ncount, $pcount)} {incr i} {
            set chosen ""
            foreach {nflip pflip} {0 0 1 0 0 1 1 1} {
                set nnets [expr {$i < $ncount ? [finger_nets $nmos $nflip] : ""}]
                set pnets [expr {$i < $pcount ? [finger_nets $pmos $pflip] : ""}]
                if {[compatible $nnets $pnets]} {
                    set chosen [list $nnets $pnets]
                    break
                }
            }
            if {$chosen eq ""} {
                error "bootsw: the fingers of $nmos and $pmos can't share a slot"
            }
            lappend slots $chosen
        }
    }
    return $slots
}

# A riser is a Metal4 vertical from a point outside the channel to its
# net's track.
proc bootsw::riser {net x y} {
    variable risers
    dict lappend risers $net [list $x $y]
}

# Tracks from the channel's bottom up. A net takes the lowest track where
# its span clears the nets already there by a via pad and the Metal3
# spacing, taking the nets by their left ends.
proc bootsw::assign_tracks {spans} {
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set taken {}
    set tracks [dict create]
    foreach item $order {
        lassign $item net low high
        set track 0
        while {$track < [llength $taken]} {
            set clear 1
            foreach other [lindex $taken $track] {
                lassign $other other_low other_high
                if {$low < $other_high + 0.65 && $other_low < $high + 0.65} {
                    set clear 0
                }
            }
            if {$clear} {
                break
            }
            incr track
        }
        if {$track == [llength $taken]} {
            lappend taken {}
        }
        lset taken $track [concat [lindex $taken $track] [list [list $low $high]]]
        dict set tracks $net $track
    }
    return $tracks
}

# The x of each slot's centre, from the left edge of the logic
proc bootsw::slot_x {left index} {
    variable slot_pitch
    return [expr {$left + ($index + 0.5) * $slot_pitch}]
}

# Pins of one row's fingers as net and x, without drawing them
proc bootsw::row_pins {slots left row supply} {
    set points {}
    set index 0
    foreach slot $slots {
        set nets [lindex $slot $row]
        if {$nets ne ""} {
            set x [slot_x $left $index]
            lassign $nets left_net gate_net right_net
            foreach net [list $left_net $gate_net $right_net] offset {-0.59 0 0.59} {
                if {$net ne $supply} {
                    lappend points $net [expr {$x + $offset}]
                }
            }
        }
        incr index
    }
    return $points
}

# Each pin's vertical runs to its track, each riser's Metal4 comes down or
# up to it, and each track runs between its outermost points.
proc bootsw::route_channel {base tracks ends} {
    namespace upvar ::route pins pins
    variable risers
    variable track_pitch
    set runs [dict create]
    dict for {net points} $pins {
        set y [expr {$base + [dict get $tracks $net] * $track_pitch}]
        foreach point $points {
            lassign $point x pin_y
            vertical $net $x $pin_y $y
            stack $x $y metal2 metal3
            dict lappend runs $net $x
        }
    }
    dict for {net points} $risers {
        set y [expr {$base + [dict get $tracks $net] * $track_pitch}]
        foreach point $points {
            lassign $point x from
            wire metal4 $x $from $x $y
            stack $x $y metal3 metal4
            dict lappend runs $net $x
        }
    }
    dict for {net xs} $ends {
        foreach x $xs {
            dict lappend runs $net $x
        }
    }
    # Via pads of one track closer than a pad and the Metal3 spacing are
    # bridged at full height, since the thinner track between them would
    # leave a notch.
    dict for {net xs} $runs {
        set y [expr {$base + [dict get $tracks $net] * $track_pitch}]
        set xs [lsort -real $xs]
        if {[lindex $xs 0] != [lindex $xs end]} {
            wire metal3 [lindex $xs 0] $y [lindex $xs end] $y
        }
        foreach x [lrange $xs 0 end-1] next [lrange $xs 1 end] {
            if {$next - $x < 0.61} {
                paint_box metal3 $x [expr {$y - 0.2}] $next [expr {$y + 0.2}]
            }
        }
    }
}

# Capacitors

# A capacitor placed at y has its top plate come down on TopMetal1 at
# strap_x to a stack 2 um below its bottom plate, as in the via check
# cell, since Via4 may not land on a MIM's bottom plate within 0.81 um
# (MIM.i).
proc bootsw::top_strap {cell y strap_x} {
    lassign [fixed_box $cell] - y1
    paint_box metal6 [expr {$strap_x - 0.82}] $y [expr {$strap_x + 0.82}] [expr {$y + $y1 - 2.0}]
}

# Abutment boxes of the cells that the block places, read once each as
# the cell is drawn, since reading one loads it
proc bootsw::remember_box {cell} {
    variable boxes
    load $cell
    set area [property FIXED_BBOX]
    if {[llength $area] != 4} {
        error "bootsw: the cell $cell has no abutment box"
    }
    dict set boxes $cell $area
}

proc bootsw::fixed_box {cell} {
    variable boxes
    return [dict get $boxes $cell]
}

# How far a top-plate strap may stand from a capacitor's origin on either
# side and stay on the plate. A plate of an odd number of grid steps lies
# half a step off its origin.
proc bootsw::strap_reach {cell} {
    lassign [fixed_box $cell] x1 - x2
    return [expr {min(-$x1, $x2) - 0.6 - 0.82}]
}

# Metal4 verticals of different nets that overlap in height keep the
# Metal4 spacing between their via pads.
proc bootsw::check_risers {base tracks} {
    variable risers
    variable track_pitch
    set shapes {}
    dict for {net points} $risers {
        set track_y [expr {$base + [dict get $tracks $net] * $track_pitch}]
        foreach point $points {
            lassign $point x y
            lappend shapes [list $net $x [expr {min($y, $track_y) - 0.2}] [expr {max($y, $track_y) + 0.2}]]
        }
    }
    foreach first $shapes {
        foreach second $shapes {
            lassign $first net x low high
            lassign $second other_net other_x other_low other_high
            if {$net ne $other_net && abs($x - $other_x) < 0.61 - 1e-6 && $low < $other_high && $other_low < $high} {
                error "bootsw: the risers of $net at x = $x and $other_net at x = $other_x run into each other"
            }
        }
    }
}

# Placing

# Places a ringed cell with its inner cell's origin at x y, which lie
# on the tile grid so that rings sharing a band draw the same tiles.
proc bootsw::place_ringed {cell x y} {
    variable tile
    foreach value [list $x $y] {
        if {abs($value / $tile - round($value / $tile)) > 1e-6} {
            error "bootsw: $cell placed at $x $y, off the tile grid"
        }
    }
    place ${cell}_ring $x $y
}

# The x of a point on a bus of a placed cell, a given share along it
proc bootsw::along {bus origin share} {
    lassign $bus - low high
    return [snap [expr {$origin + $low + 0.2 + $share * ($high - $low - 0.4)}]]
}

proc bootsw::draw {output gds table} {
    variable generator
    variable tile
    route::reset
    variable risers {}
    variable boxes {}
    if {$table eq ""} {
        set table [file join $::root sizing sar_front.sizes]
    }
    addpath [file join $::root build leaf]
    set sizes [table::read $table]
    set plan [check_sizes $sizes]
    set leaves [dict get $plan leaves]
    set counts [dict get $plan counts]
    set sides [dict get $plan sides]
    set slots [slots $counts]
    file mkdir $output [file dirname $gds]
    foreach leaf [concat [dict values $leaves] ptap_strip ntap_strip via_m1m2 via_m2m3 via_m3m4 via_m4m5 via_m5m6] {
        load $leaf
    }

    # Core cell and reset row, each in its own ring
    variable cells [dict create]
    variable reset
    dict set cells bs_switch [core_cell $leaves $counts $output]
    dict set cells bs_bottom [row_cell bs_bottom $reset $leaves $counts $output]
    foreach cell {bs_switch bs_bottom} {
        fie::ring $cell -type ptap -width $tile -net VSS -dir $output
    }

    # Capacitors
    foreach {cell size} {bs_cb bs_cb_side bs_edge bs_edge_side bs_late bs_late_side} {
        set side [dict get $sides $size]
        leaf::cmim $cell -w $side -l $side -dir $output
        remember_box $cell
    }

    fie::new_cell bootsw
    set layout [core]
    set logic [logic $leaves $slots $layout]
    ports $layout $logic
    fie::save_cell bootsw bootsw $output $generator
    fie::write_gds bootsw $gds
}

# Core

# The core cell stands at the bottom, and the reset row on its ring's top
# band at the left. The bootstrap capacitor stands over the plate well,
# its top plate dropping onto the well's tie, which is PLATE, and its
# bottom plate reaching BOTTOM on its right. CONTROL and BOTTOM rise on
# Metal4 from the gap between XMdischarge and the plate well, and REFILL
# right of the capacitor.
proc bootsw::core {} {
    variable cells
    variable tile
    set core [dict get $cells bs_switch]
    lassign [dict get $core box] - floor across ceiling
    set sx [expr {-floor($across / 2 / $tile) * $tile}]
    set sy [expr {2 * $tile - $floor}]
    place_ringed bs_switch $sx $sy
    set core_top [expr {$sy + $ceiling + 2 * $tile}]

    # Reset row on the core ring's top band, flush left unless its BOTTOM
    # bus must reach further right to meet BOTTOM's riser
    set reset [dict get $cells bs_bottom]
    lassign [dict get $reset box] - reset_floor reset_across reset_ceiling
    set rise [expr {$sx + [lindex [dict get $core bottom] 0]}]
    set bx [expr {max($sx, ceil(($rise + 0.3 - $reset_across) / $tile - 1e-9) * $tile)}]
    set by [expr {$core_top - $tile + 2 * $tile - $reset_floor}]
    place_ringed bs_bottom $bx $by
    set reset_top [expr {$by + $reset_ceiling + 2 * $tile}]

    # CONTROL and BOTTOM
    lassign [dict get $core control] x y
    set control_x [expr {$sx + $x}]
    stack $control_x [expr {$sy + $y}] metal2 metal4
    riser CONTROL $control_x [expr {$sy + $y}]
    lassign [dict get $core bottom] x y
    set bottom_x [expr {$sx + $x}]
    stack $bottom_x [expr {$sy + $y}] metal2 metal4
    riser BOTTOM $bottom_x [expr {$sy + $y}]
    lassign [dict get $reset buses BOTTOM] y low high
    if {$bottom_x < $bx + $low + 0.2 || $bottom_x > $bx + $high - 0.2} {
        error "bootsw: BOTTOM's riser misses the reset row's bus"
    }
    stack $bottom_x [expr {$by + $y}] metal2 metal4

    # LATE from the left end of the reset row's gate bus
    set late [dict get $reset buses LATE]
    set late_x [along $late $bx 0.0]
    set y [expr {$by + [lindex $late 0]}]
    stack $late_x $y metal2 metal4
    riser LATE $late_x $y

    # Bootstrap capacitor
    # The top plate's strap lands as far right on the tie as it reaches,
    # which keeps the plate clear of the risers in the gap.
    lassign [fixed_box bs_cb] cx1 cy1 cx2 cy2
    lassign [dict get $core tie] tie_left tie_right tie_y
    set strap_x [snap [expr {$sx + $tie_right - 0.2}]]
    set capacitor_x [snap [expr {$strap_x + [strap_reach bs_cb]}]]
    set stack_y [expr {$sy + $tie_y}]
    set capacitor_y [snap [expr {$stack_y + 2.0 - $cy1}]]
    if {$capacitor_x + $cx1 < $bottom_x + 0.5} {
        error "bootsw: the bootstrap capacitor would cover the risers"
    }
    place bs_cb $capacitor_x $capacitor_y
    top_strap bs_cb $capacitor_y $strap_x
    stack $strap_x $stack_y metal1 metal6

    # Its bottom plate reaches a stack 2 um clear of the plate (MIM.i),
    # from which BOTTOM rises.
    set plate_x [snap [expr {$capacitor_x + $cx2 + 2.0}]]
    paint_box metal5 $capacitor_x [expr {$capacitor_y - 0.2}] [expr {$plate_x + 0.2}] [expr {$capacitor_y + 0.2}]
    stack $plate_x $capacitor_y metal4 metal5
    riser BOTTOM $plate_x $capacitor_y

    # REFILL leaves the core on the right and rises past the capacitor.
    set refill_x [expr {max($plate_x + 0.7, $sx + $across + 3 * $tile)}]
    set y [expr {$sy + [dict get $core refill]}]
    wire metal2 [expr {$sx + $across - 0.1}] $y $refill_x $y
    stack $refill_x $y metal2 metal4
    riser REFILL $refill_x $y

    set left [expr {$sx - 2 * $tile}]
    set right [expr {$refill_x + 0.5}]
    set top [expr {max($reset_top, $capacitor_y + $cy2)}]
    return [dict create left $left right $right top $top \
        vin [list $sx [expr {$sy + [dict get $core vin]}]] \
        vout [list [expr {$sx + $across}] [expr {$sy + [dict get $core vout]}]] \
        ties [list [expr {$bx - 2 * $tile}] $reset_top]]
}

# Logic

# The NMOS row stands over the core on its ptap strip and the PMOS row over
# the channel under its ntap strip, as in the comparator. The capacitors
# stand over the PMOS row, and their risers come down to the channel
# through it. Returns the rows' extent.
proc bootsw::logic {leaves slots layout} {
    variable tile
    variable slot_pitch
    variable track_pitch
    namespace upvar ::route pins pins
    variable risers
    set left [expr {floor([dict get $layout left] / $tile + 1e-9) * $tile}]
    set right [expr {$left + [llength $slots] * $slot_pitch}]
    set strip_y [expr {ceil(([dict get $layout top] + 1.0) / $tile - 1e-9) * $tile}]
    set nrow [expr {$strip_y + 2 * $tile}]
    set base [expr {$nrow + 2.5}]

    # NMOS row
    set index 0
    foreach slot $slots {
        set nets [lindex $slot 0]
        if {$nets ne ""} {
            finger [dict get $leaves hvn] hvn $nets [slot_x $left $index] $nrow
        }
        incr index
    }
    tap_row ptap_strip $left $right $strip_y

    # The reset row's ring joins the strip on Metal1.
    lassign [dict get $layout ties] tie_x tie_y
    paint_box metal1 $tie_x [expr {$tie_y - $tile}] [expr {$tie_x + $tile}] $strip_y

    # Capacitors across the logic, and where their risers stand
    set caps [cap_plan $left]

    # Tracks, from the spans of both rows' pins and of the risers. SAMPLE
    # runs on to the left edge for its port.
    set points [list SAMPLE [expr {$left + $tile / 2}]]
    dict for {net list} $pins {
        foreach point $list {
            lappend points $net [lindex $point 0]
        }
    }
    lappend points {*}[row_pins $slots $left 1 VDD]
    dict for {net list} $risers {
        foreach point $list {
            lappend points $net [lindex $point 0]
        }
    }
    foreach cap $caps {
        lappend points [dict get $cap net] [dict get $cap strap]
    }
    set spans [dict create]
    foreach {net x} $points {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set tracks [assign_tracks $spans]
    set top_track [expr {$base + [tcl::mathfunc::max {*}[dict values $tracks]] * $track_pitch}]
    set prow [expr {ceil(($top_track + 0.5) / $tile - 1e-9) * $tile}]

    # PMOS row
    set index 0
    foreach slot $slots {
        set nets [lindex $slot 1]
        if {$nets ne ""} {
            finger [dict get $leaves hvp] hvp $nets [slot_x $left $index] $prow
        }
        incr index
    }
    set well_y [expr {$prow + 2.5}]
    tap_row ntap_strip $left $right $well_y
    paint_box nwell [expr {$left - 0.62}] [expr {$prow - 0.62}] [expr {$right + 0.62}] [expr {$well_y + $tile + 0.62}]

    # Capacitors
    set capacitor_top [draw_caps $caps [expr {$well_y + $tile + 0.62 + 1.0 + 0.82}] $left $strip_y]

    check_risers $base $tracks
    route_channel $base $tracks [dict create SAMPLE [list [expr {$left + $tile / 2}]]]
    return [dict create left $left right $right strip $strip_y well $well_y \
        sample [list [expr {$left + $tile / 2}] [expr {$base + [dict get $tracks SAMPLE] * $track_pitch}]] \
        top $capacitor_top]
}

# Centres and strap columns of the capacitors, row by row from the left.
# The first row's straps stand near the left edge of each plate and the
# second row's near the right edge, so that the second row's risers pass
# clear of the first row's stacks. A strap slides along its plate until
# its riser keeps 0.7 um from every riser placed before it.
proc bootsw::cap_plan {left} {
    variable capacitors
    variable risers
    set taken {}
    dict for {net points} $risers {
        foreach point $points {
            lappend taken [lindex $point 0]
        }
    }
    set caps {}
    set row 0
    foreach list $capacitors {
        set x [expr {$left + 2.0}]
        foreach item $list {
            lassign $item net size
            set cell [dict get {bs_edge_side bs_edge bs_late_side bs_late} $size]
            lassign [fixed_box $cell] x1 y1 x2 y2
            set centre [snap [expr {$x - $x1}]]
            set reach [strap_reach $cell]
            set step [expr {$row == 0 ? 0.05 : -0.05}]
            set strap ""
            for {set offset [expr {-$reach * ($row == 0 ? 1 : -1)}]} {abs($offset) <= $reach + 1e-6} {set offset [expr {$offset + $step}]} {
                set candidate [snap [expr {$centre + $offset}]]
                if {[lsearch -exact [lmap other $taken {expr {abs($other - $candidate) < 0.7 ? 1 : 0}}] 1] < 0} {
                    set strap $candidate
                    break
                }
            }
            if {$strap eq ""} {
                error "bootsw: no strap of the $net capacitor clears the risers"
            }
            lappend taken $strap
            lappend caps [dict create cell $cell net $net row $row centre $centre strap $strap box [list $x1 $y1 $x2 $y2]]
            set x [expr {$centre + $x2 + 1.0}]
        }
        incr row
    }
    return $caps
}

# Draws the capacitors with the first row's stacks at stack_y and joins
# their bottom plates to VSS down a Metal5 lane at the left edge. Returns
# the top of the last row.
proc bootsw::draw_caps {caps stack_y left strip_y} {
    variable tile
    set rows [lsort -unique [lmap cap $caps {dict get $cap row}]]
    set lane_x [expr {$left + 0.6}]
    foreach row $rows {
        set members [lmap cap $caps {expr {[dict get $cap row] == $row ? $cap : [continue]}}]
        set bottom [expr {$stack_y + 2.0}]
        set top $bottom
        set previous ""
        foreach cap $members {
            dict with cap {}
            lassign $box x1 y1 x2 y2
            set y [snap [expr {$bottom - $y1}]]
            place $cell $centre $y
            top_strap $cell $y $strap
            stack $strap $stack_y metal4 metal6
            riser $net $strap $stack_y
            set top [expr {max($top, $y + $y2)}]

            # Bottom plates join on Metal5 across the gaps.
            if {$previous ne ""} {
                lassign $previous previous_right previous_top
                paint_box metal5 $previous_right $bottom [expr {$centre + $x1}] [expr {min($previous_top, $y + $y2)}]
            } else {
                paint_box metal5 [expr {$lane_x - 0.3}] [expr {$bottom + 0.5}] [expr {$centre + $x1}] [expr {$bottom + 1.1}]
            }
            set previous [list [expr {$centre + $x2}] [expr {$y + $y2}]]
        }
        set stack_y [expr {$top + 2.0}]
    }
    paint_box metal5 [expr {$lane_x - 0.3}] [expr {$strip_y + $tile / 2}] [expr {$lane_x + 0.3}] [expr {$top - 1.0}]
    stack $lane_x [expr {$strip_y + $tile / 2}] metal1 metal5
    return $top
}

# Ports

# VIN leaves at the block's left edge and VOUT at its right edge, both
# under the switch, since one meets the input pin and the other the DAC's
# top plate.
proc bootsw::ports {layout logic} {
    variable tile
    set left [expr {min([dict get $layout left], [dict get $logic left])}]
    set right [expr {max([dict get $layout right], [dict get $logic right])}]
    lassign [dict get $layout vin] vin_x vin_y
    lassign [dict get $layout vout] vout_x vout_y
    wire metal2 $left $vin_y $vin_x $vin_y
    wire metal2 $vout_x $vout_y $right $vout_y
    port_label VIN metal2 $left [expr {$vin_y - 0.2}] [expr {$left + 0.4}] [expr {$vin_y + 0.2}] 1
    port_label VOUT metal2 [expr {$right - 0.4}] [expr {$vout_y - 0.2}] $right [expr {$vout_y + 0.2}] 2
    lassign [dict get $logic sample] x y
    port_label SAMPLE metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] 3
    set x [expr {[dict get $logic left] + $tile / 2}]
    set y [expr {[dict get $logic well] + $tile / 2}]
    port_label VDD metal1 [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}] 4
    set y [expr {[dict get $logic strip] + $tile / 2}]
    set x [expr {[dict get $logic left] + 3 * $tile / 2}]
    port_label VSS metal1 [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}] 5
}

# A build that stops part way removes what it wrote, so that no
# half-drawn block is left for a later step to read.
proc bootsw::build {output gds {table ""}} {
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

if {[info exists argv] && [file tail [lindex $argv end-2]] eq "bootsw.tcl"} {
    set status [catch {bootsw::build [lindex $argv end-1] [lindex $argv end]} message]
    if {$status} {
        puts "bootsw.tcl: $message"
        exit 1
    }
    quit -noprompt
}
