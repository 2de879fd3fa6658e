# Tap rings

# A ring is a closed band of tap tiles, -width um wide, that keeps at
# least one tile clear of the cell's box on every side, so the width is a
# whole number of tiles. The box is the cell's abutment box when it has
# one, as leaf::check reads it, and its bounding box otherwise. A side whose box is not a whole number of tiles
# splits the slack between its two ends.
proc fie::ring {cell args} {
    check_value fie::ring "the cell" name $cell
    options fie::ring $args [list \
        -type  {choice ptap ntap} {} \
        -width length             {} \
        -name  name               ${cell}_ring \
        -net   name               B \
        -dir   dir                . \
    ] option
    set type $option(-type)
    set name $option(-name)
    set strip ${type}_strip
    require_leaf fie::ring $cell cell
    require_leaf fie::ring $strip tap
    if {$name in [list $cell $strip]} {
        fail fie::ring "-name $name would replace the cell of that name"
    }

    # Boxes in microns
    set previous [lindex [units] 0]
    units microns
    set box [ring_box $cell]
    lassign [ring_box $strip] sx1 sy1 sx2 sy2
    set tile [expr {$sx2 - $sx1}]

    # Width in tiles
    set tiles [expr {$option(-width) / $tile}]
    set width [expr {int(round($tiles))}]
    if {abs($tiles - $width) > 1e-6 || $width < 1} {
        units $previous
        set lower [expr {int(floor($tiles + 1e-6))}]
        set nearest [lmap count [list $lower [expr {$lower + 1}]] {
            expr {$count >= 1 ? [number_text [expr {$count * $tile}]] : [continue]}
        }]
        fail fie::ring "-width [number_text $option(-width)] um is not a whole number of the [number_text $tile] um $type tiles, the nearest widths it makes are [join $nearest { and }] um"
    }

    # Tile grid
    lassign $box x1 y1 x2 y2
    set across [expr {int(ceil(($x2 - $x1) / $tile - 1e-6))}]
    set up [expr {int(ceil(($y2 - $y1) / $tile - 1e-6))}]
    set left [ring_slack [expr {$across * $tile - ($x2 - $x1)}]]
    set bottom [ring_slack [expr {$up * $tile - ($y2 - $y1)}]]
    set x0 [expr {$x1 - $left - ($width + 1) * $tile}]
    set y0 [expr {$y1 - $bottom - ($width + 1) * $tile}]
    set columns [expr {$across + 2 * ($width + 1)}]
    set rows [expr {$up + 2 * ($width + 1)}]

    # Cell and ring
    fie::new_cell $name fie::ring
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify ringed
    for {set row 0} {$row < $rows} {incr row} {
        set inside_row [expr {$row >= $width && $row < $rows - $width}]
        for {set column 0} {$column < $columns} {incr column} {
            if {$inside_row && $column >= $width && $column < $columns - $width} {
                continue
            }
            set x [format %.3f [expr {$x0 + $column * $tile}]]
            set y [format %.3f [expr {$y0 + $row * $tile}]]
            box values 0 0 0 0
            getcell $strip child $sx1 $sy1 parent $x $y
            identify ${type}_${column}_$row
        }
    }

    # Port
    # The label gets a patch of Metal1 over the corner tile's own, since
    # Magic's hierarchical extraction names no net from a label on bare
    # space.
    set centre [expr {$tile / 2}]
    box [expr {$x0 + $centre - 0.08}]um [expr {$y0 + $centre - 0.08}]um \
        [expr {$x0 + $centre + 0.08}]um [expr {$y0 + $centre + 0.08}]um
    paint metal1
    label $option(-net) c metal1
    select area label
    port make 1
    select clear

    property FIXED_BBOX [list $x0 $y0 \
        [format %.3f [expr {$x0 + $columns * $tile}]] \
        [format %.3f [expr {$y0 + $rows * $tile}]]]
    units $previous
    save_cell fie::ring $name $option(-dir) fie::ring
    return [list $name "$cell $type"]
}

proc fie::ring_box {cell} {
    load $cell
    set box [property FIXED_BBOX]
    if {$box eq ""} {
        set box [bbox $cell]
    }
    return $box
}

# The left or bottom share of a side's slack, on the grid, so that the
# other end keeps the rest.
proc fie::ring_slack {slack} {
    variable grid
    return [expr {floor($slack / 2 / $grid + 1e-6) * $grid}]
}
