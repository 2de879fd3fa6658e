# Reading drawn cells back

proc mag_lines {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc fixed_box {cell} {
    load $cell
    return [property FIXED_BBOX]
}

# Rings

# Tiles and placed cells of a drawn .mag, in microns. Magic writes a cell
# with points off its 0.01 um lambda grid with a magscale line.
proc mag_uses {file} {
    set scale 0.01
    set uses {}
    set cell ""
    foreach line [mag_lines $file] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^use (\S+)} $line -> cell]} {
        } elseif {[regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> a b c d e f] && $cell ne ""} {
            lappend uses $cell [list $a $b $d $e] [format %.3f [expr {$c * $scale}]] [format %.3f [expr {$f * $scale}]]
            set cell ""
        }
    }
    return $uses
}

# Read the ring of strip back from a drawn cell around box: whether the
# tiles close around the box (a gap or a corner-only contact leaves it
# open), whether every tile keeps one tile clear of it, the clearance and
# the width in tiles on the left, bottom, right and top.
proc ring_shape {file strip box} {
    lassign [fixed_box $strip] sx1 sy1 sx2 sy2
    set tile [expr {$sx2 - $sx1}]
    lassign $box x1 y1 x2 y2

    set tiles {}
    foreach {cell orientation x y} [mag_uses $file] {
        if {$cell eq $strip} {
            lappend tiles [list $x $y]
        }
    }
    if {[llength $tiles] == 0} {
        return "no tiles"
    }
    set xs [lsort -real [lmap t $tiles {lindex $t 0}]]
    set ys [lsort -real [lmap t $tiles {lindex $t 1}]]
    set gx [lindex $xs 0]
    set gy [lindex $ys 0]
    set columns [expr {round(([lindex $xs end] - $gx) / $tile) + 1}]
    set rows [expr {round(([lindex $ys end] - $gy) / $tile) + 1}]
    set filled [dict create]
    foreach t $tiles {
        lassign $t x y
        dict set filled [expr {round(($x - $gx) / $tile)}],[expr {round(($y - $gy) / $tile)}] 1
    }

    # Flood fill from the box centre over empty squares, corners included
    set start [expr {int(floor((($x1 + $x2) / 2 - $gx) / $tile))}],[expr {int(floor((($y1 + $y2) / 2 - $gy) / $tile))}]
    set state closed
    set seen [dict create $start 1]
    set queue [list $start]
    while {[llength $queue] > 0} {
        set queue [lassign $queue square]
        lassign [split $square ,] i j
        if {$i < 0 || $j < 0 || $i >= $columns || $j >= $rows} {
            set state open
            break
        }
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set next [expr {$i + $di}],[expr {$j + $dj}]
            if {![dict exists $seen $next] && ![dict exists $filled $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }

    # Clearance to the nearest tile in any direction
    set clear clear
    foreach t $tiles {
        lassign $t x y
        set dx [expr {max($x1 - ($x + $tile), $x - $x2)}]
        set dy [expr {max($y1 - ($y + $tile), $y - $y2)}]
        if {max($dx, $dy) < $tile - 1e-6} {
            set clear "crowded at $x $y"
        }
    }

    # Sides along the box's centre lines
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set sides {}
    foreach side {left bottom right top} {
        set gaps {}
        foreach t $tiles {
            lassign $t x y
            set across_x [expr {$cx >= $x && $cx < $x + $tile}]
            set across_y [expr {$cy >= $y && $cy < $y + $tile}]
            switch $side {
                left   {if {$across_y && $x + $tile <= $x1 + 1e-6} {lappend gaps [expr {$x1 - $x - $tile}]}}
                right  {if {$across_y && $x >= $x2 - 1e-6} {lappend gaps [expr {$x - $x2}]}}
                bottom {if {$across_x && $y + $tile <= $y1 + 1e-6} {lappend gaps [expr {$y1 - $y - $tile}]}}
                top    {if {$across_x && $y >= $y2 - 1e-6} {lappend gaps [expr {$y - $y2}]}}
            }
        }
        if {[llength $gaps] == 0} {
            lappend sides {none 0}
        } else {
            lappend sides [list [format %.3f [tcl::mathfunc::min {*}$gaps]] [llength $gaps]]
        }
    }
    return [list $state $clear {*}$sides]
}

# Capacitor arrays

# Units of a drawn array, in microns: the name of each use of the unit
# leaf and its origin.
proc array_units {file unit} {
    set scale 0.01
    set units {}
    set name ""
    foreach line [mag_lines $file] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^use (\S+) +(\S+)} $line -> cell use]} {
            set name [expr {$cell eq $unit ? $use : ""}]
        } elseif {[regexp {^transform \S+ \S+ (\S+) \S+ \S+ (\S+)$} $line -> x y] && $name ne ""} {
            lappend units $name [expr {$x * $scale}] [expr {$y * $scale}]
            set name ""
        }
    }
    return $units
}

# Units of each group, by the use names that fie::caparray gives them
proc group_units {units} {
    set groups [dict create]
    foreach {name x y} $units {
        regexp {^(.*)_\d+$} $name -> group
        dict lappend groups $group [list $x $y]
    }
    return $groups
}

proc array_counts {units} {
    set counts [dict create]
    dict for {group places} [group_units $units] {
        dict set counts $group [llength $places]
    }
    return [lsort -stride 2 -index 0 -dictionary $counts]
}

# Whether the dummies fill exactly the ring of places around the active
# units, one pitch out on every side
proc ring_complete {units} {
    set active {}
    set dummies {}
    foreach {name x y} $units {
        if {[string match dummy_* $name]} {
            lappend dummies [format "%.3f %.3f" $x $y]
        } else {
            lappend active [list $x $y]
        }
    }
    set xs [lsort -real -unique [lmap place $active {lindex $place 0}]]
    set ys [lsort -real -unique [lmap place $active {lindex $place 1}]]
    set all_xs [lsort -real -unique [lmap place $dummies {lindex $place 0}]]
    set all_ys [lsort -real -unique [lmap place $dummies {lindex $place 1}]]
    if {[llength $all_xs] < 2 || [llength $all_ys] < 2} {
        return "[llength $dummies] dummies"
    }
    set pitch_x [expr {[lindex $all_xs 1] - [lindex $all_xs 0]}]
    set pitch_y [expr {[lindex $all_ys 1] - [lindex $all_ys 0]}]
    set left [expr {[lindex $xs 0] - $pitch_x}]
    set right [expr {[lindex $xs end] + $pitch_x}]
    set bottom [expr {[lindex $ys 0] - $pitch_y}]
    set top [expr {[lindex $ys end] + $pitch_y}]
    set expected {}
    foreach x [concat $left $xs $right] {
        foreach y [concat $bottom $ys $top] {
            if {$x == $left || $x == $right || $y == $bottom || $y == $top} {
                lappend expected [format "%.3f %.3f" $x $y]
            }
        }
    }
    expr {[lsort $dummies] eq [lsort $expected] ? "complete" : "[llength $dummies] dummies, [llength $expected] places in the ring"}
}

# Paint and shields

# Paint and labels of a drawn .mag in microns: rects by layer, and labels
# as {text layer sticky port}, where sticky is 1 for a sticky label and
# port is the port index, or 0.
proc mag_read {file} {
    set scale 0.01
    set section ""
    set rects [dict create]
    set labels {}
    foreach line [mag_lines $file] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)$} $line -> x1 y1 x2 y2] && $section ne "checkpaint"} {
            dict lappend rects $section [lmap value [list $x1 $y1 $x2 $y2] {format %.3f [expr {$value * $scale}]}]
        } elseif {[regexp {^rlabel (\S+) (s )?\S+ \S+ \S+ \S+ \S+ (\S+)$} $line -> layer sticky text]} {
            lappend labels [list $text $layer [expr {$sticky ne ""}] 0]
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            lset labels end 3 $index
        }
    }
    return [dict create rects $rects labels $labels]
}

proc rects_on {mag layer} {
    if {![dict exists $mag rects $layer]} {
        return {}
    }
    lsort -real -index 1 [lsort -real -index 0 [dict get $mag rects $layer]]
}

proc labels_on {mag layer} {
    lmap label [dict get $mag labels] {
        if {[lindex $label 1] ne $layer} {
            continue
        }
        set label
    }
}

# Share of the area of the rectangle route under the rects of one layer,
# which Magic writes as tiles that never overlap.
proc cover {route rects} {
    lassign $route x1 y1 x2 y2
    set covered 0.0
    foreach rect $rects {
        lassign $rect a1 b1 a2 b2
        set across [expr {min($x2, $a2) - max($x1, $a1)}]
        set up [expr {min($y2, $b2) - max($y1, $b1)}]
        if {$across > 0 && $up > 0} {
            set covered [expr {$covered + $across * $up}]
        }
    }
    format %.3f [expr {$covered / (($x2 - $x1) * ($y2 - $y1))}]
}
