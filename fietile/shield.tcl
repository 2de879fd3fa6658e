# Shields

# A shield is ground metal drawn for one routed net. With -layer above or
# below -over it covers the route, and wherever the route is narrower than
# the shield layer's minimum width, it is widened by the same margin on
# each side to that width. Over a route on a metal of the same rules it
# takes the route's own outline, whose widths and gaps already meet them,
# and on TopMetal1 over a thin metal it is a minimum width wide all along,
# so that it fits a channel laid out for that. With -layer equal to -over
# it is a strip of minimum width
# beside each long side of the route, at the minimum spacing, or at the
# wide spacing when the route itself is wide. We plan in whole nanometres,
# on rectangles read back from Magic.
namespace eval fie {
    # Rules of each metal from the kit's Magic rule deck, in nm and nm^2.
    # wide is the width from which a long run needs wide_spacing, and 0
    # where the deck has no such rule for thin runs.
    variable metal_rules {
        metal1 {width 160  spacing 180  wide 305 wide_spacing 220  area 90000}
        metal2 {width 200  spacing 210  wide 395 wide_spacing 240  area 144000}
        metal3 {width 200  spacing 210  wide 395 wide_spacing 240  area 144000}
        metal4 {width 200  spacing 210  wide 395 wide_spacing 240  area 144000}
        metal5 {width 200  spacing 210  wide 395 wide_spacing 240  area 144000}
        metal6 {width 1640 spacing 1640 wide 0   wide_spacing 1640 area 0}
        metal7 {width 2000 spacing 2000 wide 0   wide_spacing 2000 area 0}
    }

    # Magic types that put down each metal, contacts included. The MIM
    # capacitor counts as Metal5 because the kit writes its bottom plate
    # to Metal5.
    variable metal_types {
        metal1 {metal1 rmetal1 iprobe via1 pc ndc pdc nsc psc ndic pdic sdic nec
                ntapc ptapc varc hvndc hvpdc hvnsc hvpsc hvntapc hvptapc hvnec}
        metal2 {metal2 rmetal2 via1 via2}
        metal3 {metal3 rmetal3 via2 via3}
        metal4 {metal4 rmetal4 via3 via4}
        metal5 {metal5 rmetal5 via4 via5 mimcap mimcc}
        metal6 {metal6 rmetal6 via5 via6 mimcc}
        metal7 {metal7 rmetal7 via6}
    }

    # A shield beside its route is drawn on the thin metals only, since
    # checks/layout counts one beside a route only as far off as the thin
    # metals' wide spacing, and the top metals need far more.
    variable beside_layers {metal1 metal2 metal3 metal4 metal5}

    # The tag is a sticky label on difffill, which Magic writes to GDS as
    # text on Activ filler (1/22) and which extraction treats as
    # non-electrical. Without the sticky flag Magic moves such a label onto
    # any diffusion under it, where it would name that node.
    variable tag_type difffill
}

proc fie::shield {net args} {
    variable metal_rules
    variable metal_types
    variable beside_layers
    variable tag_type

    check_value fie::shield "the net" name $net

    # The cell being edited is the one loaded in the layout window. Magic's
    # cellname list self names the selected cell instead, when there is one.
    set edited [cellname list window]
    if {$edited eq "(UNNAMED)"} {
        set edited ""
    }
    options fie::shield $args [list \
        -layer layer {} \
        -over  layer {} \
        -cell  name  $edited \
        -net   name  VSS \
        -dir   dir   . \
    ] option
    set layer $option(-layer)
    set over $option(-over)
    set cell $option(-cell)
    set ground $option(-net)
    if {$ground eq $net} {
        fail fie::shield "-net $ground is the shielded net itself"
    }
    if {$layer eq $over && $layer ni $beside_layers} {
        fail fie::shield "-layer $layer equals -over, and a shield beside its route is drawn on [join $beside_layers {, }] only"
    }
    if {[cellname list exists $cell] eq "0"} {
        fail fie::shield "-cell $cell is not drawn yet"
    }

    set previous [lindex [units] 0]
    units microns
    try {
        # Route
        set types [lsort -unique [concat [dict get $metal_types $over] [dict get $metal_types $layer]]]
        set found [shield_read $cell $types]
        set route [shield_route $found $net [dict get $metal_types $over]]
        if {[llength $route] == 0} {
            fail fie::shield "-over $over has no shape labelled $net in cell $cell"
        }

        # Plan
        if {$layer eq $over} {
            set shield [shield_beside $route [dict get $metal_rules $layer]]
        } else {
            set shield [shield_cover $route [dict get $metal_rules $layer]]
        }
        if {[llength $shield] == 0} {
            fail fie::shield "the route of $net on $over leaves no room for a shield of minimum width"
        }

        # Shorts
        set obstacles [shield_rects $found [dict get $metal_types $layer]]
        shield_shorts $cell $layer $ground $shield $obstacles [dict get $metal_types $layer]

        # Trial in a flattened copy
        set reasons [shield_trial $cell $layer $shield]
        if {$reasons ne ""} {
            fail fie::shield "the shield on $layer would break Magic's rules in cell $cell, not drawn: $reasons"
        }

        # Label spots
        # Magic replaces a label by a new one on the same rectangle, so the
        # tag, a point, goes where no point label sits. port make takes the
        # one label that the box holds, so each ground label's square holds
        # no other label.
        set taken [lmap label [dict get $found labels] {lrange $label 2 5}]
        set tag [shield_spot $route 0 $taken same]
        if {$tag eq ""} {
            fail fie::shield "no free spot for the tag of $net on its route in cell $cell"
        }
        lappend taken $tag
        set ports {}
        foreach part [shield_parts $shield] {
            set spot [shield_spot $part 10 $taken inside]
            if {$spot eq ""} {
                fail fie::shield "no free spot for the $ground label on the shield of $net in cell $cell"
            }
            lappend ports $spot
            lappend taken $spot
        }

        # Shield, ground ports and tag
        load $cell
        set generator fie::shield
        foreach entry [property] {
            if {[lindex $entry 0] eq "generated_by"} {
                set generator [lindex $entry 1]
            }
        }
        foreach rect $shield {
            paint_rect $layer {*}[shield_microns $rect]
        }
        box {*}[lmap value [shield_microns $tag] {format %sum $value}]
        label $net c -$tag_type
        foreach spot $ports {
            box {*}[lmap value [shield_microns $spot] {format %sum $value}]
            label $ground c $layer
            port make
        }

        save_cell fie::shield $cell $option(-dir) $generator
    } finally {
        units $previous
    }
    return [list $cell "$net shield $layer $over"]
}

# Reading the cell

# The paint of types and every label in the cell, its subcells' included,
# in nm. Magic's selection is written to a scratch file and read back, since
# Magic has no command that lists the tiles of a selection.
proc fie::shield_read {cell types} {
    load $cell
    select top cell
    set area [box values]
    expand
    select clear
    box values {*}$area
    select area [join [concat $types labels] ,]

    set channel [file tempfile scratch]
    close $channel
    set status [catch {select save $scratch} message]
    select clear
    file delete $scratch
    if {$status || ![file exists $scratch.mag]} {
        fail fie::shield "could not read the paint of cell $cell back from Magic: $message"
    }
    set channel [open $scratch.mag r]
    set text [read $channel]
    close $channel
    file delete $scratch.mag
    return [shield_parse $text]
}

# A .mag text as a dict of rects by type and a list of labels, each
# {text type x1 y1 x2 y2}, in nm. A triangle tile counts as its bounding
# rectangle.
proc fie::shield_parse {text} {
    set scale 10.0
    set section ""
    set rects [dict create]
    set labels {}
    foreach line [split $text \n] {
        set fields [split [string trim $line]]
        switch -regexp -- $line {
            {^magscale \d+ \d+$} {
                lassign $fields - numerator denominator
                set scale [expr {10.0 * $numerator / $denominator}]
            }
            {^<< \S+ >>$} {
                set section [lindex $fields 1]
            }
            {^(rect|tri) } {
                if {$section ni {checkpaint labels}} {
                    dict lappend rects $section [lmap value [lrange $fields 1 4] {expr {round($value * $scale)}}]
                }
            }
            {^[rf]label } {
                set rest [lrange $fields 2 end]
                if {[lindex $rest 0] eq "s"} {
                    set rest [lrange $rest 1 end]
                }
                lappend labels [list [lindex $fields end] [lindex $fields 1] \
                    {*}[lmap value [lrange $rest 0 3] {expr {round($value * $scale)}}]]
            }
        }
    }
    return [dict create rects $rects labels $labels]
}

proc fie::shield_rects {found types} {
    set rects {}
    dict for {type list} [dict get $found rects] {
        if {$type in $types} {
            lappend rects {*}$list
        }
    }
    return $rects
}

# The merged shapes of types that hold a label of net on one of types,
# as maximal rectangles.
proc fie::shield_route {found net types} {
    set labelled {}
    foreach label [dict get $found labels] {
        if {[lindex $label 0] eq $net && [lindex $label 1] in $types} {
            lappend labelled [lrange $label 2 5]
        }
    }
    set route {}
    foreach part [shield_parts [shield_rects $found $types]] {
        set holds 0
        foreach rect $part {
            foreach spot $labelled {
                if {[shield_touch $rect $spot 1]} {
                    set holds 1
                }
            }
        }
        if {$holds} {
            lappend route {*}$part
        }
    }
    return [shield_merge $route]
}

# Rectangles

proc fie::shield_microns {rect} {
    lmap value $rect {format %.3f [expr {$value / 1000.0}]}
}

proc fie::shield_grow {rect amount} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 - $amount}] [expr {$y1 - $amount}] [expr {$x2 + $amount}] [expr {$y2 + $amount}]
}

# Whether two rectangles overlap or share an edge. With corners set,
# meeting at a corner or at a point counts as well.
proc fie::shield_touch {a b {corners 0}} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set across [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set up [expr {min($ay2, $by2) - max($ay1, $by1)}]
    if {$across < 0 || $up < 0} {
        return 0
    }
    return [expr {$corners || $across > 0 || $up > 0}]
}

# The union of rects as horizontal bands, with bands of one span on top of
# each other joined again, so that a straight run of route is one
# rectangle whatever tiles Magic split it into.
proc fie::shield_merge {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set open [dict create]
    set merged {}
    for {set i 0} {$i + 1 < [llength $ys]} {incr i} {
        set low [lindex $ys $i]
        set high [lindex $ys [expr {$i + 1}]]
        set spans {}
        foreach rect [lsort -integer -index 0 $rects] {
            lassign $rect x1 y1 x2 y2
            if {$y1 > $low || $y2 < $high} {
                continue
            }
            if {[llength $spans] > 0 && $x1 <= [lindex $spans end 1]} {
                lset spans end 1 [expr {max([lindex $spans end 1], $x2)}]
            } else {
                lappend spans [list $x1 $x2]
            }
        }
        set next [dict create]
        foreach span $spans {
            lassign $span x1 x2
            if {[dict exists $open $span]} {
                dict set next $span [dict get $open $span]
                dict unset open $span
            } else {
                dict set next $span $low
            }
        }
        dict for {span bottom} $open {
            lappend merged [list [lindex $span 0] $bottom [lindex $span 1] $low]
        }
        set open $next
    }
    dict for {span bottom} $open {
        lappend merged [list [lindex $span 0] $bottom [lindex $span 1] [lindex $ys end]]
    }
    return [lsort -integer -index 1 [lsort -integer -index 0 $merged]]
}

# The union of rects less every part of it narrower than width. The union
# is cut into horizontal and into vertical bands, and the bands that are
# at least width both ways are kept.
proc fie::shield_open {rects width} {
    set kept {}
    foreach band [shield_merge $rects] {
        lassign $band x1 y1 x2 y2
        if {$x2 - $x1 >= $width && $y2 - $y1 >= $width} {
            lappend kept $band
        }
    }
    foreach band [shield_merge [lmap rect $rects {shield_transpose $rect}]] {
        lassign [shield_transpose $band] x1 y1 x2 y2
        if {$x2 - $x1 >= $width && $y2 - $y1 >= $width} {
            lappend kept [list $x1 $y1 $x2 $y2]
        }
    }
    return [shield_merge $kept]
}

proc fie::shield_transpose {rect} {
    lassign $rect x1 y1 x2 y2
    list $y1 $x1 $y2 $x2
}

# Groups of rects that connect by overlap or a shared edge.
proc fie::shield_parts {rects} {
    set count [llength $rects]
    set order [lsort -integer -indices -index 0 $rects]
    set root {}
    for {set i 0} {$i < $count} {incr i} {
        lappend root $i
    }
    for {set k 0} {$k < $count} {incr k} {
        set i [lindex $order $k]
        set right [lindex $rects $i 2]
        for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
            set j [lindex $order $m]
            if {[lindex $rects $j 0] > $right} {
                break
            }
            if {[shield_touch [lindex $rects $i] [lindex $rects $j]]} {
                set a [shield_root $root $i]
                set b [shield_root $root $j]
                lset root $a $b
            }
        }
    }
    set parts [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend parts [shield_root $root $i] [lindex $rects $i]
    }
    return [dict values $parts]
}

proc fie::shield_root {root i} {
    while {[lindex $root $i] != $i} {
        set i [lindex $root $i]
    }
    return $i
}

# The parts of rect outside cut.
proc fie::shield_subtract {rect cut} {
    lassign $rect x1 y1 x2 y2
    lassign $cut cx1 cy1 cx2 cy2
    if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} {
        return [list $rect]
    }
    set pieces {}
    if {$cy1 > $y1} {
        lappend pieces [list $x1 $y1 $x2 $cy1]
    }
    if {$cy2 < $y2} {
        lappend pieces [list $x1 $cy2 $x2 $y2]
    }
    set low [expr {max($y1, $cy1)}]
    set high [expr {min($y2, $cy2)}]
    if {$cx1 > $x1} {
        lappend pieces [list $x1 $low $cx1 $high]
    }
    if {$cx2 < $x2} {
        lappend pieces [list $cx2 $low $x2 $high]
    }
    return $pieces
}

# Shield shapes

# Over or under the route. Two widened shapes that end up closer than the
# wide spacing along a common stretch of at least a minimum width are
# joined, since Magic checks the spacing between them whatever their net.
proc fie::shield_cover {route rules} {
    set width [dict get $rules width]
    set gap [dict get $rules wide_spacing]
    set grown {}
    foreach rect $route {
        lassign $rect x1 y1 x2 y2
        lassign [shield_widen $x1 $x2 $width] x1 x2
        lassign [shield_widen $y1 $y2 $width] y1 y2
        lappend grown [list $x1 $y1 $x2 $y2]
    }
    set bridges {}
    set count [llength $grown]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $grown $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $grown $j] bx1 by1 bx2 by2
            set across [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set up [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$across >= $width && $up < 0 && -$up < $gap} {
                lappend bridges [list [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] \
                    [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}]]
            } elseif {$up >= $width && $across < 0 && -$across < $gap} {
                lappend bridges [list [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] \
                    [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]]
            }
        }
    }
    return [shield_merge [concat $grown $bridges]]
}

# The span from low to high, widened about its middle to at least width
# and kept on the grid.
proc fie::shield_widen {low high width} {
    variable grid
    if {$high - $low >= $width} {
        return [list $low $high]
    }
    set step [expr {round($grid * 1000)}]
    set margin [expr {(($width - ($high - $low) + 1) / 2 + $step - 1) / $step * $step}]
    return [list [expr {$low - $margin}] [expr {$high + $margin}]]
}

# Beside the route. Each rectangle of the route gets a strip along its two
# long sides, and every strip is cut back to the spacing from the whole
# route, which opens it where the route turns or branches. Pieces left
# narrower than the minimum width or smaller than the minimum area are
# dropped, such as those beside a pad that is wider than its wire.
proc fie::shield_beside {route rules} {
    set width [dict get $rules width]
    set spacing [dict get $rules spacing]
    foreach rect $route {
        lassign $rect x1 y1 x2 y2
        if {[dict get $rules wide] > 0 && min($x2 - $x1, $y2 - $y1) >= [dict get $rules wide]} {
            set spacing [dict get $rules wide_spacing]
        }
    }

    set strips {}
    foreach rect $route {
        lassign $rect x1 y1 x2 y2
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend strips [list $x1 [expr {$y1 - $spacing - $width}] $x2 [expr {$y1 - $spacing}]]
            lappend strips [list $x1 [expr {$y2 + $spacing}] $x2 [expr {$y2 + $spacing + $width}]]
        } else {
            lappend strips [list [expr {$x1 - $spacing - $width}] $y1 [expr {$x1 - $spacing}] $y2]
            lappend strips [list [expr {$x2 + $spacing}] $y1 [expr {$x2 + $spacing + $width}] $y2]
        }
    }
    foreach rect $route {
        set cut [shield_grow $rect $spacing]
        set pieces {}
        foreach strip $strips {
            lappend pieces {*}[shield_subtract $strip $cut]
        }
        set strips $pieces
    }

    set kept {}
    foreach part [shield_parts [shield_open $strips $width]] {
        set area 0
        foreach rect $part {
            lassign $rect x1 y1 x2 y2
            incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
        }
        if {$area >= [dict get $rules area]} {
            lappend kept {*}$part
        }
    }
    return [lsort -integer -index 1 [lsort -integer -index 0 $kept]]
}

# Checks before drawing

# Every shape on the shield's layer that the shield overlaps or meets
# along an edge has to be on the ground net already. Magic names each such
# shape's net, its subcells' included, with getnode.
proc fie::shield_shorts {cell layer ground shield obstacles types} {
    foreach part [shield_parts $obstacles] {
        set hit ""
        foreach rect $part {
            foreach piece $shield {
                if {[shield_touch $rect $piece]} {
                    set hit $rect
                    break
                }
            }
            if {$hit ne ""} {
                break
            }
        }
        if {$hit eq ""} {
            continue
        }

        load $cell
        select clear
        box {*}[lmap value [shield_microns [lindex $part 0]] {format %sum $value}]
        select area [join $types ,]
        if {[catch {getnode} nodes]} {
            set nodes ""
        }
        select clear
        set others {}
        foreach node $nodes {
            if {$node ne $ground && ![string match */$ground $node]} {
                lappend others $node
            }
        }
        if {[llength $nodes] == 0} {
            fail fie::shield "the shield on $layer would meet a shape at [shield_microns $hit] um whose net Magic cannot name"
        }
        if {[llength $others] > 0} {
            fail fie::shield "the shield on $layer would short to [lindex $others 0] at [shield_microns $hit] um"
        }
    }
}

# Magic's rules on a flattened copy of the cell with the shield painted
# in. Returns the reasons for any errors, or nothing. We try the shield on
# a copy because Magic has no way back from paint that breaks a rule, and a
# refused shield must leave the cell as it was.
proc fie::shield_trial {cell layer shield} {
    set trial fie_shield_trial
    if {[cellname list exists $trial] ne "0"} {
        cellname delete $trial
    }
    load $cell
    flatten -nolabels $trial
    load $trial
    foreach rect $shield {
        paint_rect $layer {*}[shield_microns $rect]
    }
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    set reasons ""
    if {$errors ne "" && [lindex $errors end] > 0} {
        set reasons [join [dict keys [drc listall why]] "; "]
    }
    select clear
    load $cell
    cellname delete $trial
    return $reasons
}

# A square of side size nm, or a point for size 0, inside one of rects.
# The centre of each rectangle is tried first, then its corners. With
# rule same the spot must differ from every rectangle in taken, and with
# rule inside no rectangle in taken may lie within it.
proc fie::shield_spot {rects size taken rule} {
    variable grid
    set step [expr {round($grid * 1000)}]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set middle_x [expr {($x1 + $x2) / 2 / $step * $step}]
        set middle_y [expr {($y1 + $y2) / 2 / $step * $step}]
        set left [expr {$x1 + $step}]
        set bottom [expr {$y1 + $step}]
        set right [expr {$x2 - $step - $size}]
        set top [expr {$y2 - $step - $size}]
        foreach {x y} [list $middle_x $middle_y $left $bottom $right $bottom $left $top $right $top] {
            set spot [list $x $y [expr {$x + $size}] [expr {$y + $size}]]
            if {$x < $x1 || $y < $y1 || $x + $size > $x2 || $y + $size > $y2} {
                continue
            }
            set clear 1
            foreach other $taken {
                lassign $other ox1 oy1 ox2 oy2
                if {$rule eq "same"} {
                    set clash [expr {$spot eq $other}]
                } else {
                    set clash [expr {$ox1 >= $x && $oy1 >= $y && $ox2 <= $x + $size && $oy2 <= $y + $size}]
                }
                if {$clash} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $spot
            }
        }
    }
    return ""
}
