# Switch bank

# The bank lies under the array, one column section a group from the
# smallest group on the left, each under its own bottom-plate bus. Six rows
# run across all sections. Nearest the array stand the VREF switches in a
# well of their own on VREF, then the VSS switches, the decode and VCM gate
# NMOS, the GREF pull-down in series with its long device, the GSS pull-up
# in series with its own, and last the decode and VCM gate PMOS in the VDD
# well.
#
# Each row stands on its own tap strip and has a channel of Metal3 tracks
# above it. A finger column on the row's supply drops to the strip on
# Metal1, every other column and gate rises on Metal2 to its net's track.
# The tracks of a group meet on Metal4 spines at the left of its section,
# and the spine of B rises on Metal5 to its bus.
namespace eval cdac_switches {
    variable generator blocks/cdac_switches.tcl
    variable tile 0.5
    variable wire_width 0.2
    variable gap 0.25
    variable island_gap 1.5
    variable spine_pitch 0.7
    variable bus_width 1.0

    # Rows from the bottom up
    # Each gives the leaf that sets its height, its supply, its tap strip
    # and how many tiles high, whether Metal2 and Metal3 strap the strip,
    # and its channel tracks. A track of a group net is drawn in every
    # section, a track of a port net runs the bank's whole width.
    variable rows {
        plogic {leaf plogic supply VDD strip ntap tiles 1 strap 0 tracks {EN ENB ENX UP GREF B VCM}}
        pedge  {leaf plogic supply VDD strip ntap tiles 1 strap 0 tracks {ENB UP GSS VSS}}
        nedge  {leaf nlogic supply VSS strip ptap tiles 1 strap 0 tracks {UP EN GREF VDD}}
        nlogic {leaf nlogic supply VSS strip ptap tiles 1 strap 0 tracks {EN ENB ENX UP GSS B VCM}}
        gnd    {leaf gnd supply VSS strip ptap tiles 2 strap 1 tracks {GSS B}}
        ref    {leaf ref supply VREF strip ntap tiles 3 strap 1 tracks {GREF B}}
    }
    variable shared {VCM VDD VSS}
    variable wide {B VCM}
    variable spines {EN UP ENB ENX GSS GREF B}

    variable vias {}
    variable pins {}
}

proc cdac_switches::um {value} {
    return [format %.3f $value]um
}

proc cdac_switches::paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc cdac_switches::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc cdac_switches::up_to_tile {value} {
    variable tile
    return [expr {ceil($value / $tile - 1e-6) * $tile}]
}

# Where two routes meet on one point, the via is placed once.
proc cdac_switches::stack {x y from to} {
    variable vias
    set metals {metal1 metal2 metal3 metal4 metal5 metal6}
    set lower [lsearch $metals $from]
    set upper [lsearch $metals $to]
    if {$lower < 0 || $upper <= $lower} {
        error "cdac_switches::stack: no stack from $from to $to"
    }
    for {set level $lower} {$level < $upper} {incr level} {
        set via via_m[expr {$level + 1}]m[expr {$level + 2}]
        set key [list $via [snap $x] [snap $y]]
        if {![dict exists $vias $key]} {
            leaf::place $via [snap $x] [snap $y]
            dict set vias $key 1
        }
    }
}

proc cdac_switches::port_label {name layer x1 y1 x2 y2 index} {
    paint_box $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Sizes

# Finger counts of each group and the leaves, from the sizes table, checked
# before anything is drawn
proc cdac_switches::plan {sizes groups} {
    foreach name {cdac_vref_w cdac_vref_l cdac_vss_w cdac_vss_l cdac_vcm_w cdac_vcm_l cdac_logic_w cdac_logic_l cdac_edge_l} {
        if {![dict exists $sizes $name]} {
            error "cdac: the sizes table gives no $name"
        }
    }
    set leaves [dict create \
        ref [fie::finger_name hvp [dict get $sizes cdac_vref_w] [dict get $sizes cdac_vref_l]] \
        gnd [fie::finger_name hvn [dict get $sizes cdac_vss_w] [dict get $sizes cdac_vss_l]] \
        ncm [fie::finger_name hvn [dict get $sizes cdac_vcm_w] [dict get $sizes cdac_vcm_l]] \
        pcm [fie::finger_name hvp [dict get $sizes cdac_vcm_w] [dict get $sizes cdac_vcm_l]] \
        nlogic [fie::finger_name hvn [dict get $sizes cdac_logic_w] [dict get $sizes cdac_logic_l]] \
        plogic [fie::finger_name hvp [dict get $sizes cdac_logic_w] [dict get $sizes cdac_logic_l]] \
        nedge [fie::finger_name hvn [dict get $sizes cdac_logic_w] [dict get $sizes cdac_edge_l]] \
        pedge [fie::finger_name hvp [dict get $sizes cdac_logic_w] [dict get $sizes cdac_edge_l]]]

    # The rows are drawn for one finger height in each, and the logic and
    # VCM gate fingers share their rows.
    set geometry [dict create]
    dict for {role leaf} $leaves {
        dict set geometry $leaf [fie::finger_geometry cdac $leaf]
    }
    foreach {first second} {nlogic ncm plogic pcm nlogic nedge plogic pedge nlogic plogic} {
        set one [dict get $geometry [dict get $leaves $first]]
        set other [dict get $geometry [dict get $leaves $second]]
        foreach key {height middle gate_low} {
            if {abs([dict get $one $key] - [dict get $other $key]) > 1e-6} {
                error "cdac: the $first and $second fingers differ in $key, the bank draws them in one row"
            }
        }
    }

    set counts [dict create]
    foreach group $groups {
        foreach kind {vref vss vcm off} {
            set name cdac_${kind}_nf$group
            if {![dict exists $sizes $name]} {
                error "cdac: the sizes table gives no $name"
            }
            set value [dict get $sizes $name]
            if {$value != round($value) || $value < 1} {
                error "cdac: $name = $value is not a whole number of at least 1"
            }
            dict set counts $group $kind [expr {int(round($value))}]
        }
    }
    return [list $leaves $geometry $counts]
}

# Islands of each row of one group. A run is fingers of one leaf under one
# gate with the columns alternating between two nets. A chain is fingers in
# series, each {leaf left gate right}, whose inner columns carry nets that
# leave the chain nowhere.
proc cdac_switches::islands {leaves counts group} {
    set off [dict get $counts $group off]
    set vcm [dict get $counts $group vcm]
    set nmos [dict get $leaves nlogic]
    set pmos [dict get $leaves plogic]
    return [dict create \
        ref [list [list run [dict get $leaves ref] [dict get $counts $group vref] VREF GREF B]] \
        gnd [list [list run [dict get $leaves gnd] [dict get $counts $group vss] VSS GSS B]] \
        nlogic [list \
            [list run $nmos 1 VSS EN ENB] \
            [list run $nmos 1 VSS ENB ENX] \
            [list run $nmos $off VSS ENB GSS] \
            [list run $nmos $off VSS UP GSS] \
            [list run [dict get $leaves ncm] $vcm VCM ENB B]] \
        nedge [list [list chain \
            [list [dict get $leaves nedge] VSS VDD SLOWN] \
            [list $nmos SLOWN UP NAND] \
            [list $nmos NAND EN GREF]]] \
        pedge [list [list chain \
            [list [dict get $leaves pedge] VDD VSS SLOWP] \
            [list $pmos SLOWP ENB NOR] \
            [list $pmos NOR UP GSS]]] \
        plogic [list \
            [list run $pmos 1 VDD EN ENB] \
            [list run $pmos 1 VDD ENB ENX] \
            [list run $pmos $off VDD EN GREF] \
            [list run $pmos $off VDD UP GREF] \
            [list run [dict get $leaves pcm] $vcm VCM ENX B]]]
}

proc cdac_switches::island_width {geometry island} {
    variable island_gap
    if {[lindex $island 0] eq "run"} {
        lassign $island - leaf count
        return [expr {$count * [dict get $geometry $leaf pitch] + $island_gap}]
    }
    set width $island_gap
    foreach finger [lrange $island 1 end] {
        set width [expr {$width + [dict get $geometry [lindex $finger 0] pitch]}]
    }
    return $width
}

# Spines
# The thin spines stand at the via pitch from the section's left edge, and
# the wide spine of B last, a wide spacing past the last thin one's pads.
proc cdac_switches::spine_x {x0 net} {
    variable spines
    variable spine_pitch
    variable bus_width
    set index [lsearch $spines $net]
    if {$net eq "B"} {
        return [expr {[spine_x $x0 [lindex $spines end-1]] + 0.2 + 0.3 + $bus_width / 2}]
    }
    return [expr {$x0 + 0.3 + $index * $spine_pitch}]
}

proc cdac_switches::spine_field {} {
    variable bus_width
    return [expr {[spine_x 0 B] + $bus_width / 2 + 1.0}]
}

# Drawing a row

proc cdac_switches::pin {net x y} {
    variable pins
    dict lappend pins $net [list $x $y]
}

proc cdac_switches::net_of {name group} {
    variable shared
    if {$name in $shared || $name eq "VREF"} {
        return $name
    }
    return $name$group
}

# Draws one island with its leftmost column at x and the finger boxes'
# bottom at y, and returns the x past it.
proc cdac_switches::draw_island {geometry island x y supply rail group} {
    variable island_gap
    set kind [lindex $island 0]
    if {$kind eq "run"} {
        lassign $island - leaf count left gate right
        set fingers [lrepeat $count [list $leaf $left $gate $right]]
        for {set i 1} {$i < $count} {incr i 2} {
            lset fingers $i [list $leaf $right $gate $left]
        }
    } else {
        set fingers [lrange $island 1 end]
    }

    # Fingers and columns
    set columns {}
    set gates {}
    set column_x $x
    foreach finger $fingers {
        lassign $finger leaf left gate right
        set shape [dict get $geometry $leaf]
        set pitch [dict get $shape pitch]
        leaf::place $leaf [snap $column_x] [snap $y]
        if {[llength $columns] == 0} {
            lappend columns [list $column_x $left]
        }
        lappend columns [list [expr {$column_x + $pitch}] $right]
        lappend gates [list [expr {$column_x + $pitch / 2}] $gate]
        set column_x [expr {$column_x + $pitch}]
    }
    set middle [expr {$y + [dict get $shape middle]}]
    set top [expr {$y + [dict get $shape gate_low] - 0.14}]

    set last [expr {[llength $columns] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        lassign [lindex $columns $index] column_x name
        if {$name eq $supply} {
            paint_box metal1 [expr {$column_x - 0.08}] $rail [expr {$column_x + 0.08}] $middle
            continue
        }
        if {$kind eq "chain" && $index > 0 && $index < $last} {
            continue
        }

        # The end column of a chain takes its via 0.1 um outwards, so that
        # its vertical clears the via on the gate beside it.
        if {$kind eq "chain"} {
            set column_x [expr {$column_x + ($index == 0 ? -0.1 : 0.1)}]
        }
        stack $column_x $middle metal1 metal2
        pin [net_of $name $group] $column_x $middle
    }
    set end [lindex $columns end 0]

    # Gates
    # A run's gates join on a Metal1 strip above the columns, which ends in
    # a via past the last column. Each gate of a chain takes its via on its
    # own contact.
    if {$kind eq "run"} {
        set first [lindex $gates 0 0]
        paint_box metal1 [expr {$first - 0.13}] [expr {$top + 0.2}] [expr {$end + 0.9}] [expr {$top + 0.44}]
        set via_x [expr {$end + 0.7}]
        set via_y [expr {$top + 0.32}]
        stack $via_x $via_y metal1 metal2
        pin [net_of [lindex $gates 0 1] $group] $via_x $via_y
    } else {
        foreach gate $gates {
            lassign $gate gate_x name
            stack $gate_x [expr {$top + 0.3}] metal1 metal2
            pin [net_of $name $group] $gate_x [expr {$top + 0.3}]
        }
    }
    return [expr {$end + $island_gap}]
}

# Tracks

# Centre heights of a row's tracks from the first one up
proc cdac_switches::track_heights {names first} {
    variable wide
    variable bus_width
    variable gap
    set heights {}
    set y $first
    set previous ""
    foreach name $names {
        set half [expr {$name in $wide ? $bus_width / 2 : 0.2}]
        if {$previous ne ""} {
            set y [expr {$y + $previous + $gap + $half}]
        }
        lappend heights $name $y
        set previous $half
    }
    return [list $heights [expr {$y + $previous}]]
}

proc cdac_switches::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# The bank

proc cdac_switches::draw {name output sizes groups} {
    variable generator
    variable rows
    variable tile
    variable shared
    variable wide
    variable bus_width
    variable wire_width
    variable vias {}
    variable pins {}
    lassign [plan $sizes $groups] leaves geometry counts
    foreach leaf [concat [dict values $leaves] ptap_strip ntap_strip via_m1m2 via_m2m3 via_m3m4 via_m4m5] {
        load $leaf
    }

    # Sections
    # The supplies come to the left edge in lanes beside the first section.
    set lane(VSS) 1.0
    set lane(VDD) 2.6
    set lane(VCM) 4.2
    set x 5.5
    set sections [dict create]
    foreach group $groups {
        set islands [islands $leaves $counts $group]
        set width 0
        dict for {row list} $islands {
            set row_width 0
            foreach island $list {
                set row_width [expr {$row_width + [island_width $geometry $island]}]
            }
            set width [expr {max($width, $row_width)}]
        }
        dict set sections $group [list $x $islands]
        set x [expr {$x + [spine_field] + $width + 0.5}]
    }
    set right [up_to_tile $x]

    # Rows from the bottom up
    fie::new_cell $name
    set y 1.0
    set bottom 0.0
    set heights [dict create]
    set strips [dict create]
    dict for {row spec} $rows {
        dict with spec {}
        set strip_y $y
        set strip_top [expr {$y + $tiles * $tile}]
        for {set i 0} {$i < $tiles} {incr i} {
            for {set column 0} {$column < round($right / $tile)} {incr column} {
                leaf::place ${strip}_strip [snap [expr {$column * $tile}]] [snap [expr {$y + $i * $tile}]]
            }
        }
        dict set strips $row [list $supply $strip_y $strip_top]

        # The switch rows' strips carry the DAC's charge across the bank,
        # so Metal2 and Metal3 run over them too.
        if {$strap} {
            set middle [expr {($strip_y + $strip_top) / 2}]
            paint_box metal2 0 $strip_y $right $strip_top
            paint_box metal3 0 $strip_y $right $strip_top
            for {set column 0.25} {$column < $right} {set column [expr {$column + 5.0}]} {
                stack $column $middle metal1 metal3
            }
        }
        set finger_y [expr {$strip_top + $tile}]
        set height [dict get $geometry [dict get $leaves $leaf] height]
        if {$strip eq "ntap"} {
            paint_box nwell -0.62 [expr {$strip_y - 0.62}] [expr {$right + 0.62}] [expr {$finger_y + $height + 0.62}]
        }
        dict for {group section} $sections {
            lassign $section x0 islands
            set x [expr {$x0 + [spine_field]}]
            foreach island [dict get $islands $row] {
                set x [draw_island $geometry $island $x $finger_y $supply $strip_top $group]
            }
        }
        lassign [track_heights $tracks [expr {$finger_y + $height + 0.5}]] track_y channel_top
        dict set heights $row $track_y
        set y [up_to_tile [expr {$channel_top + 0.6}]]
    }
    set top $y

    # Routes of each net's pins to its track in the row they stand in
    set routed [dict create]
    dict for {net points} $pins {
        foreach point $points {
            lassign $point px py
            set row [row_at $strips $py]
            regexp {^([A-Z]+?)(\d*)$} $net -> base group
            set track_y [dict get $heights $row $base]
            wire metal2 $wire_width $px $py $px $track_y
            stack $px $track_y metal2 metal3
            dict lappend routed [list $row $net] $px
        }
    }

    # Tracks and spines
    set spans [dict create]
    dict for {key xs} $routed {
        lassign $key row net
        regexp {^([A-Z]+?)(\d*)$} $net -> base group
        set track_y [dict get $heights $row $base]
        set width [expr {$base in $wide ? $bus_width : $wire_width}]
        if {$net in $shared} {
            set xs [concat $xs $lane($net) [expr {$right - 0.5}]]
        } else {
            set spine [spine_x [lindex [dict get $sections $group] 0] $base]
            lappend xs $spine
            dict lappend spans $net $track_y
            if {$base eq "B"} {
                stack [expr {$spine - 0.25}] $track_y metal3 metal4
                stack [expr {$spine + 0.25}] $track_y metal3 metal4
            } else {
                stack $spine $track_y metal3 metal4
            }
        }
        set xs [lsort -real $xs]
        wire metal3 $width [lindex $xs 0] $track_y [lindex $xs end] $track_y
    }
    set ports {}
    dict for {net ys} $spans {
        regexp {^([A-Z]+?)(\d*)$} $net -> base group
        set spine [spine_x [lindex [dict get $sections $group] 0] $base]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$base in {EN UP}} {
            set low $bottom
        }
        if {$base eq "B"} {
            set high $top
        }
        set width [expr {$base eq "B" ? $bus_width : $wire_width}]
        wire metal4 $width $spine $low $spine $high
        dict set ports $net [list $spine [expr {$base eq "B" ? $high : $low}]]
    }

    # Supply lanes
    # VSS joins the NMOS strips on Metal1 and comes down to the long PMOS
    # gates' track. VDD joins the PMOS strips and goes up on Metal2 to the
    # long NMOS gates' track, and VCM joins its two tracks on Metal4 and
    # runs on to the array's VCM bus above the bank.
    lassign [dict get $strips gnd] - gnd_low gnd_high
    lassign [dict get $strips pedge] - pedge_low pedge_high
    lassign [dict get $strips plogic] - plogic_low plogic_high
    set vss_track [dict get $heights pedge VSS]
    set vdd_track [dict get $heights nedge VDD]
    wire metal1 $bus_width $lane(VSS) $vss_track $lane(VSS) $gnd_high
    stack $lane(VSS) $vss_track metal1 metal3
    wire metal1 $bus_width $lane(VDD) $plogic_low $lane(VDD) $pedge_high
    set vdd_strip [expr {($pedge_low + $pedge_high) / 2}]
    stack $lane(VDD) $vdd_strip metal1 metal2
    wire metal2 $wire_width $lane(VDD) $vdd_strip $lane(VDD) $vdd_track
    stack $lane(VDD) $vdd_track metal2 metal3
    foreach row {plogic nlogic} {
        set vcm_y [dict get $heights $row VCM]
        stack [expr {$lane(VCM) - 0.25}] $vcm_y metal3 metal4
        stack [expr {$lane(VCM) + 0.25}] $vcm_y metal3 metal4
    }
    wire metal4 $bus_width $lane(VCM) $bottom $lane(VCM) $top

    # Ports
    set index 0
    foreach group $groups {
        set spine [dict get $ports B$group]
        port_label B$group metal4 {*}[pad_at {*}$spine 0.5 -1] [incr index]
    }
    foreach base {EN UP} {
        foreach group $groups {
            port_label $base$group metal4 {*}[pad_at {*}[dict get $ports $base$group] 0.2 1] [incr index]
        }
    }
    lassign [dict get $strips ref] - ref_low ref_high
    port_label VREF metal1 0 $ref_low 0.5 $ref_high [incr index]
    port_label VCM metal4 [expr {$lane(VCM) - 0.5}] $bottom [expr {$lane(VCM) + 0.5}] [expr {$bottom + 0.5}] [incr index]
    port_label VDD metal1 0 $plogic_low 0.5 $plogic_high [incr index]
    port_label VSS metal1 0 $gnd_low 0.5 $gnd_high [incr index]

    leaf::abutment_box 0 $bottom [snap $right] [snap $top]
    fie::save_cell cdac_switches $name $output $generator
    return [dict create right $right top $top lanes [array get lane] ports $ports strips $strips]
}

# A label patch at the end of a spine, reaching inwards from it
proc cdac_switches::pad_at {x y half direction} {
    set other [expr {$y + $direction * 0.4}]
    return [list [expr {$x - $half}] [expr {min($y, $other)}] [expr {$x + $half}] [expr {max($y, $other)}]]
}

# The row whose fingers or gates hold a pin at height y
proc cdac_switches::row_at {strips y} {
    set found ""
    dict for {row strip} $strips {
        lassign $strip - - strip_top
        if {$y > $strip_top} {
            set found $row
        }
    }
    if {$found eq ""} {
        error "cdac_switches: a pin at y = $y lies under every row"
    }
    return $found
}
