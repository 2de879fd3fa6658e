package require fietile
source [file join [file dirname [file normalize [info script]]] .. sizing table.tcl]

namespace eval leaf {
    variable generator leaf/draw.tcl

    # The unit capacitor takes its side from the sizes table.
    variable unit_side [table::get [table::read [file join [file dirname [file normalize [info script]]] .. sizing sar_front.sizes]] cu_side]

    # Leaf table: the command and options that draw each cell, in the order
    # that they are drawn. A check cell reads the leaves drawn before it.
    variable cells [subst -nocommands {
        cu_cmim            {leaf::cmim -w $unit_side -l $unit_side}
        via_m1m2           {leaf::via -from metal1 -to metal2}
        via_m2m3           {leaf::via -from metal2 -to metal3}
        via_m3m4           {leaf::via -from metal3 -to metal4}
        via_m4m5           {leaf::via -from metal4 -to metal5}
        via_m5m6           {leaf::via -from metal5 -to metal6}
        via_check          {leaf::via_check -unit cu_cmim}
        hvn_2p0x0p5        {leaf::finger -dev hvn -w 2.0 -l 0.5}
        hvn_1p0x0p6        {leaf::finger -dev hvn -w 1.0 -l 0.6}
        hvp_2p0x0p5        {leaf::finger -dev hvp -w 2.0 -l 0.5}
        hvp_1p0x0p6        {leaf::finger -dev hvp -w 1.0 -l 0.6}
        hvn_1p0x20p0       {leaf::finger -dev hvn -w 1.0 -l 20.0}
        hvp_1p0x20p0       {leaf::finger -dev hvp -w 1.0 -l 20.0}
        ptap_strip         {leaf::tap -type ptap}
        ntap_strip         {leaf::tap -type ntap}
        hvn_2p0x0p5_check  {leaf::check -finger hvn_2p0x0p5}
        hvn_1p0x0p6_check  {leaf::check -finger hvn_1p0x0p6}
        hvp_2p0x0p5_check  {leaf::check -finger hvp_2p0x0p5}
        hvp_1p0x0p6_check  {leaf::check -finger hvp_1p0x0p6}
        hvn_1p0x20p0_check {leaf::check -finger hvn_1p0x20p0}
        hvp_1p0x20p0_check {leaf::check -finger hvp_1p0x20p0}
    }]
}

proc leaf::um {value} {
    return ${value}um
}

proc leaf::paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc leaf::port_label {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

proc leaf::place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

proc leaf::abutment_box {x1 y1 x2 y2} {
    property FIXED_BBOX [list $x1 $y1 $x2 $y2]
}

# Unit MIM capacitor

# The top plate is TopMetal1 over the MIM contact, the bottom plate Metal5.
# Metal5 surrounds the MIM by 0.6 um (MIM.c) and the MIM surrounds its
# contact by 0.3 um, so one cell is the MIM plus 1.2 um on each axis. The
# MIM's lower edges lie on the grid and its upper edges a whole side
# further, since a side that is an odd number of grid steps would
# otherwise be rounded on both edges and drawn a step too wide.
proc leaf::cmim {name args} {
    variable generator
    fie::options leaf::cmim $args {
        -w   length 2.0
        -l   length 2.0
        -dir dir    .
    } option
    set w $option(-w)
    set l $option(-l)
    if {$w < 1.14 || $l < 1.14 || $w * $l < 1.3} {
        fie::fail leaf::cmim "a MIM of $w x $l um is under the minimum of 1.14 um a side and 1.3 um² (MIM.a, MIM.f)"
    }

    fie::new_cell $name leaf::cmim
    set x1 [format %.3f [expr {-floor($w / 2.0 / 0.005 + 1e-6) * 0.005}]]
    set y1 [format %.3f [expr {-floor($l / 2.0 / 0.005 + 1e-6) * 0.005}]]
    set x2 [format %.3f [expr {$x1 + $w}]]
    set y2 [format %.3f [expr {$y1 + $l}]]
    paint_box metal5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    paint_box mimcap $x1 $y1 $x2 $y2
    paint_box mimcc [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    paint_box metal6 [expr {min($x1, -0.82)}] [expr {min($y1, -0.82)}] [expr {max($x2, 0.82)}] [expr {max($y2, 0.82)}]
    port_label TOP metal6 -0.2 -0.2 0.2 0.2 1
    port_label BOT metal5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] 2
    abutment_box [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    return [fie::save_cell leaf::cmim $name $option(-dir) $generator]
}

# Via stacks

# One cell for each span between neighbouring metals, centred on the origin,
# so that a stack from Metal1 to TopMetal1 is the cells placed on one point.
# The pads are square and hold the minimum metal area of 0.144 um² (M2.d).
proc leaf::via {name args} {
    variable generator
    variable metals {metal1 metal2 metal3 metal4 metal5 metal6}
    variable contacts {m2c m3c via3 via4 via5}
    fie::options leaf::via $args {
        -from layer {}
        -to   layer {}
        -dir  dir   .
    } option
    set lower [lsearch $metals $option(-from)]
    set upper [lsearch $metals $option(-to)]
    if {$lower < 0 || $upper != $lower + 1} {
        fie::fail leaf::via "-from $option(-from) -to $option(-to) is not a span between neighbouring metals from metal1 to metal6"
    }

    # TopVia1 is 0.42 um with a 0.1 um Metal5 enclosure, and TopMetal1 is
    # at least 1.64 um wide (TM1.a).
    if {$option(-to) eq "metal6"} {
        set cut 0.31
        set pad 0.82
    } else {
        set cut 0.1
        set pad 0.2
    }

    fie::new_cell $name leaf::via
    paint_box $option(-from) -$pad -$pad $pad $pad
    paint_box $option(-to) -$pad -$pad $pad $pad
    paint_box [lindex $contacts $lower] -$cut -$cut $cut $cut
    port_label N $option(-from) $cut $cut $pad $pad 1
    abutment_box -$pad -$pad $pad $pad
    return [fie::save_cell leaf::via $name $option(-dir) $generator]
}

# Via check cell

# A via leaf holds no device, so it is signed off in this cell: a unit
# capacitor whose plates come down to Metal1 through every via leaf. The
# bottom-plate stack sits 2.0 um off the MIM because Via4 may not land on a
# MIM's bottom plate within 0.81 um (MIM.i), and the top-plate stack keeps
# TopVia1 1.17 um from the MIM contact.
proc leaf::via_check {name args} {
    variable generator
    fie::options leaf::via_check $args {
        -unit name cu_cmim
        -dir  dir  .
    } option
    set unit $option(-unit)
    if {[cellname list exists $unit] eq "0"} {
        fie::fail leaf::via_check "-unit $unit is not drawn yet"
    }
    lassign [fie::bbox $unit] x1 y1 x2 y2
    set plate [expr {($x2 - $x1) / 2.0}]

    fie::new_cell $name leaf::via_check
    place $unit 0 0
    set bottom [expr {-$plate - 2.0}]
    set top [expr {$plate + 2.0}]
    paint_box metal5 $bottom -0.2 -$plate 0.2
    paint_box metal6 0 -0.82 $top 0.82
    foreach span {via_m1m2 via_m2m3 via_m3m4 via_m4m5} {
        place $span $bottom 0
    }
    foreach span {via_m1m2 via_m2m3 via_m3m4 via_m4m5 via_m5m6} {
        place $span $top 0
    }
    port_label TOP metal1 [expr {$top + 0.1}] 0.1 [expr {$top + 0.2}] 0.2 1
    port_label BOT metal1 [expr {$bottom + 0.1}] 0.1 [expr {$bottom + 0.2}] 0.2 2
    return [fie::save_cell leaf::via_check $name $option(-dir) $generator]
}

# Thick-oxide fingers and taps

# Tap tiles are squares of this side, and finger cells are a whole number of
# tiles high, so that tap columns and guard rings tile the row ends exactly.
namespace eval leaf {
    variable tile 0.5
}

proc leaf::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# One finger of sg13_hv_nmos or sg13_hv_pmos, with a contact column on each
# side of the gate and the gate contact above the diffusion. The abutment box
# runs through the centres of the contact columns, so that a neighbour
# mirrored about either side shares that column and draws the same half of it.
proc leaf::finger {name args} {
    variable generator
    variable tile
    fie::options leaf::finger $args {
        -dev {choice hvn hvp} {}
        -w   length           {}
        -l   length           {}
        -dir dir              .
    } option
    set device $option(-dev)
    set w $option(-w)
    set l $option(-l)
    lassign [dict get {hvn {0.45 Gat.a3} hvp {0.4 Gat.a4}} $device] shortest rule
    if {$l < $shortest} {
        fie::fail leaf::finger "an $device gate of L = $l um is under the kit's minimum of $shortest um ($rule)"
    }
    if {$w < 0.3} {
        fie::fail leaf::finger "a W of $w um holds no contact, which needs 0.3 um of diffusion (Cnt.a, Cnt.c)"
    }
    lassign [dict get {
        hvn {hvndiff hvnfet hvndc}
        hvp {hvpdiff hvpfet hvpdc}
    } $device] diffusion gate contact

    # Pitch and contact count
    set pitch [snap [expr {0.16 + 2 * 0.11 + $l}]]
    set left [expr {0.08 + 0.11}]
    set right [expr {$left + $l}]
    set count [expr {int(($w - 0.14 + 0.18) / 0.34 + 1e-9)}]
    set span [expr {$count * 0.34 - 0.18}]

    # Height
    # Below the diffusion sit the 0.18 um gate end cap and half a poly space,
    # above it the gate contact, its Metal1 pad and half a Metal1 space.
    set height [expr {ceil(($w + 0.27 + 0.53) / $tile - 1e-9) * $tile}]
    set bottom [snap [expr {0.27 + ($height - $w - 0.27 - 0.53) / 2}]]
    set top [expr {$bottom + $w}]

    # Diffusion and gate
    fie::new_cell $name leaf::finger
    paint_box $diffusion -0.15 $bottom [expr {$pitch + 0.15}] $top
    paint_box $gate $left $bottom $right $top
    paint_box poly $left [expr {$bottom - 0.18}] $right $bottom
    paint_box poly $left $top $right [expr {$top + 0.37}]

    # Contact columns
    # A short column gets Metal1 beyond its contacts to reach the 0.09 um² of
    # M1.d.
    set first [snap [expr {$bottom + ($w - $span) / 2}]]
    set middle [expr {$first + $span / 2}]
    set reach [expr {max($span / 2 + 0.05, 0.285)}]
    foreach x [list 0 $pitch] {
        paint_box $contact [expr {$x - 0.08}] $first [expr {$x + 0.08}] [expr {$first + $span}]
        paint_box metal1 [expr {$x - 0.08}] [snap [expr {$middle - $reach}]] [expr {$x + 0.08}] [snap [expr {$middle + $reach}]]
    }

    # Gate contact
    # The pad is 0.26 um wide, so that it keeps 0.18 um from the contact
    # columns down to the shortest hvp gate, and tall enough for M1.d.
    set centre [expr {$pitch / 2}]
    paint_box pc [expr {$centre - 0.08}] [expr {$top + 0.14}] [expr {$centre + 0.08}] [expr {$top + 0.3}]
    paint_box metal1 [expr {$centre - 0.13}] [expr {$top + 0.09}] [expr {$centre + 0.13}] [expr {$top + 0.44}]

    # Body
    # The NWell reaches 0.62 um past the diffusion at the sides (NW.c1) and
    # past the box at top and bottom, as the ntap tile's does, so that the
    # wells of rows and rings meet without notches. The body port B has no
    # metal in the finger, it is reached through the tap strips around it.
    if {$device eq "hvp"} {
        paint_box nwell -0.77 -0.62 [expr {$pitch + 0.77}] [expr {$height + 0.62}]
    }

    # Ports, S left and D right
    port_label D metal1 [expr {$pitch - 0.08}] [expr {$middle - 0.08}] [expr {$pitch + 0.08}] [expr {$middle + 0.08}] 1
    port_label G metal1 [expr {$centre - 0.08}] [expr {$top + 0.14}] [expr {$centre + 0.08}] [expr {$top + 0.3}] 2
    port_label S metal1 -0.08 [expr {$middle - 0.08}] 0.08 [expr {$middle + 0.08}] 3
    abutment_box 0 0 $pitch $height
    return [fie::save_cell leaf::finger $name $option(-dir) $generator]
}

# One tile of a tap strip. Diffusion and Metal1 fill the tile, so that tiles
# in a line or around a corner join into one strip.
proc leaf::tap {name args} {
    variable generator
    variable tile
    fie::options leaf::tap $args {
        -type {choice ptap ntap} {}
        -dir  dir                .
    } option
    lassign [dict get {
        ptap {hvptap hvptapc}
        ntap {hvntap hvntapc}
    } $option(-type)] diffusion contact

    # Tile
    fie::new_cell $name leaf::tap
    set centre [expr {$tile / 2}]
    paint_box $diffusion 0 0 $tile $tile
    paint_box $contact [expr {$centre - 0.08}] [expr {$centre - 0.08}] [expr {$centre + 0.08}] [expr {$centre + 0.08}]
    paint_box metal1 0 0 $tile $tile

    # NWell around the ntap (NW.e1)
    if {$option(-type) eq "ntap"} {
        paint_box nwell -0.62 -0.62 [expr {$tile + 0.62}] [expr {$tile + 0.62}]
    }

    # Port
    port_label B metal1 [expr {$centre - 0.08}] [expr {$centre - 0.08}] [expr {$centre + 0.08}] [expr {$centre + 0.08}] 1
    abutment_box 0 0 $tile $tile
    return [fie::save_cell leaf::tap $name $option(-dir) $generator]
}

# A finger between two columns of tap tiles, each one tile clear of its box,
# as a row end or guard ring will hold it. The hvn finger gets ptap and the
# hvp finger ntap, whose NWell merges with its own.
proc leaf::check {name args} {
    variable generator
    variable tile
    fie::options leaf::check $args {
        -finger name {}
        -dir    dir  .
    } option
    set finger $option(-finger)
    set device [lindex [split $finger _] 0]
    if {$device ni {hvn hvp}} {
        fie::fail leaf::check "-finger $finger is named for no device, expected hvn_* or hvp_*"
    }
    if {[cellname list exists $finger] eq "0"} {
        fie::fail leaf::check "the finger $finger is not drawn yet"
    }
    set strip [dict get {hvn ptap_strip hvp ntap_strip} $device]
    if {[cellname list exists $strip] eq "0"} {
        fie::fail leaf::check "the tap $strip is not drawn yet"
    }

    # Box and labels of the finger
    # Magic gives both in its current units, so they are read in microns.
    set previous [lindex [units] 0]
    units microns
    load $finger
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    set ports {}
    foreach port {D G S} {
        box values 0 0 0 0
        findlabel $port
        lappend ports $port [box values]
    }
    units $previous

    # Finger and tap columns
    fie::new_cell $name leaf::check
    place $finger 0 0
    identify finger
    set rows [expr {round(($y2 - $y1) / $tile)}]
    set x0 [expr {$x1 - 2 * $tile}]
    foreach {side x} [list left $x0 right [expr {$x2 + $tile}]] {
        for {set row 0} {$row < $rows} {incr row} {
            place $strip $x [expr {$y1 + $row * $tile}]
            identify ${side}_$row
        }
    }

    # Ports
    # Each label gets a patch of Metal1 over the leaf's own, since Magic's
    # hierarchical extraction names no net from a label on bare space.
    set centre [expr {$tile / 2}]
    lappend ports B [list [expr {$x0 + $centre - 0.08}] [expr {$y1 + $centre - 0.08}] [expr {$x0 + $centre + 0.08}] [expr {$y1 + $centre + 0.08}]]
    set index 0
    foreach {port area} $ports {
        paint_box metal1 {*}$area
        port_label $port metal1 {*}$area [incr index]
    }
    abutment_box $x0 $y1 [expr {$x2 + 2 * $tile}] $y2
    return [fie::save_cell leaf::check $name $option(-dir) $generator]
}

# Build

# Called as `magic ... leaf/draw.tcl OUTPUT GDS`, it draws every leaf into
# the folder OUTPUT and writes each one's GDS into the folder GDS.
proc leaf::build {output gds} {
    variable cells
    file mkdir $output $gds
    foreach {name command} $cells {
        set options [lassign $command draw]
        $draw $name {*}$options -dir $output
    }
    foreach name [dict keys $cells] {
        fie::write_gds $name [file join $gds $name.gds]
    }
}

if {[info exists argv] && [file tail [lindex $argv end-2]] eq "draw.tcl"} {
    set status [catch {leaf::build [lindex $argv end-1] [lindex $argv end]} message]
    if {$status} {
        puts "draw.tcl: $message"
        exit 1
    }
    quit -noprompt
}
