# Placing and routing shared by the blocks
# A block puts ::route on its namespace path and calls route::reset before
# it draws, since the vias, verticals and pins below belong to the one
# cell that is being drawn.
namespace eval route {
    variable tile 0.5
    variable vias {}
    variable verticals {}
    variable pins {}
}

proc route::reset {} {
    variable vias {}
    variable verticals {}
    variable pins {}
}

proc route::um {value} {
    return [format %.3f $value]um
}

proc route::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc route::paint_box {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc route::place {cell x y {orientation ""}} {
    box values 0 0 0 0
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [snap $x] [snap $y]
    } else {
        getcell $cell child 0 0 parent [snap $x] [snap $y] $orientation
    }
}

# Wires and vias

proc route::wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    if {$x1 != $x2 && $y1 != $y2} {
        error "route::wire: $layer from $x1 $y1 to $x2 $y2 is neither horizontal nor vertical"
    }
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Where two routes meet on one point, the via is placed once.
proc route::stack {x y from to} {
    variable vias
    set metals {metal1 metal2 metal3 metal4 metal5 metal6}
    set lower [lsearch $metals $from]
    set upper [lsearch $metals $to]
    if {$lower < 0 || $upper <= $lower} {
        error "route::stack: no stack from $from to $to"
    }
    for {set level $lower} {$level < $upper} {incr level} {
        set via via_m[expr {$level + 1}]m[expr {$level + 2}]
        set key [list $via [snap $x] [snap $y]]
        if {![dict exists $vias $key]} {
            place $via $x $y
            dict set vias $key 1
        }
    }
}

# A Metal2 vertical of one net with a via pad at each end, checked against
# every vertical drawn before.
proc route::vertical {net x y1 y2} {
    variable verticals
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    set shapes [list \
        [list [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high] \
        [list [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$low + 0.2}]] \
        [list [expr {$x - 0.2}] [expr {$high - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]]]
    foreach other $verticals {
        lassign $other other_net other_x other_low other_high other_shapes
        if {$other_net eq $net} {
            continue
        }
        foreach shape $shapes {
            foreach other_shape $other_shapes {
                if {[apart $shape $other_shape] < 0.21 - 1e-6} {
                    error "route::vertical: $net at x = $x from $low to $high runs into $other_net at x = $other_x from $other_low to $other_high"
                }
            }
        }
    }
    lappend verticals [list $net $x $low $high $shapes]
    wire metal2 $x $low $x $high
}

# The larger of the two gaps between rectangles, negative where they overlap
proc route::apart {first second} {
    lassign $first ax1 ay1 ax2 ay2
    lassign $second bx1 by1 bx2 by2
    set across [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set up [expr {max($by1 - $ay2, $ay1 - $by2)}]
    return [expr {max($across, $up)}]
}

# A pin is a point on Metal2 that reaches its net's track.
proc route::pin {net x y} {
    variable pins
    dict lappend pins $net [list $x $y]
}

# Rows of fingers

# The finger's leaf is placed with its box centred on x. A PMOS is flipped
# so that its gate faces the channel above the NMOS row. Each column's via
# sits 0.1 um outside the contact column, so that its vertical clears the
# gate's via pad, and a column on the row's supply drops to its strip on
# Metal1. Returns the height of the column vias.
proc route::finger {leaf device nets x y} {
    set left [expr {$x - 0.49}]
    if {$device eq "hvp"} {
        place $leaf $left [expr {$y + 2.0}] v
        set column_y [expr {$y + 1.13}]
        set gate_y [expr {$y + 0.365}]
        set rail [expr {$y + 2.5}]
        set supply VDD
    } else {
        place $leaf $left $y
        set column_y [expr {$y + 0.87}]
        set gate_y [expr {$y + 1.635}]
        set rail [expr {$y - 0.5}]
        set supply VSS
    }
    lassign $nets left_net gate_net right_net
    foreach net [list $left_net $right_net] side {-1 1} {
        set column [expr {$x + $side * 0.49}]
        if {$net eq $supply} {
            paint_box metal1 [expr {$column - 0.08}] $column_y [expr {$column + 0.08}] $rail
        } else {
            set pin_x [expr {$x + $side * 0.59}]
            stack $pin_x $column_y metal1 metal2
            pin $net $pin_x $column_y
        }
    }
    stack $x $gate_y metal1 metal2
    pin $gate_net $x $gate_y
    return $column_y
}

# A row of tap tiles from x1 to x2, bottom at y
proc route::tap_row {strip x1 x2 y} {
    variable tile
    set count [expr {round(($x2 - $x1) / $tile)}]
    for {set i 0} {$i < $count} {incr i} {
        place $strip [expr {$x1 + $i * $tile}] $y
    }
}
