package provide fietile 0.1

namespace eval fie {
    variable kit ihp-sg13g2
    variable grid 0.005
    variable metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}

    # The kit's names of Magic's metal1 to metal7
    variable metal_names {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}

    # The kit's devices that fietile has finger leaves for, each with the
    # short form that names its leaves
    variable devices {sg13_hv_nmos hvn sg13_hv_pmos hvp}
}

proc fie::fail {command message} {
    return -code error -level 2 -errorcode [list FIETILE $command] "$command: $message"
}

proc fie::loaded_kit {} {
    if {[info commands ::magic::tech] eq ""} {
        return ""
    }
    return [::magic::tech name]
}

# Option parsing

# Every command passes its own arguments and a spec of {option kind default}
# triples. A default of {} makes the option required, unless the kind is
# {optional KIND}, which leaves the option empty when it is not given. -kit
# is added to every command and defaults to the technology that Magic has
# loaded.
proc fie::options {command arguments spec arrayName} {
    upvar 1 $arrayName option
    array unset option

    set kinds [dict create]
    set given [dict create]
    set optional [dict create]
    foreach {name kind default} $spec {
        if {[lindex $kind 0] eq "optional"} {
            set kind [lrange $kind 1 end]
            dict set optional $name 1
        }
        dict set kinds $name $kind
        set option($name) $default
    }
    dict set kinds -kit kit
    set option(-kit) [loaded_kit]

    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set name [lindex $arguments $i]
        if {![dict exists $kinds $name]} {
            fail $command "unknown option \"$name\", expected one of [join [lsort [dict keys $kinds]] {, }]"
        }
        set value [lindex $arguments [incr i]]
        if {$i >= [llength $arguments] || [dict exists $kinds $value]} {
            fail $command "option $name needs a value"
        }
        set option($name) $value
        dict set given $name 1
    }

    foreach name [dict keys $kinds] {
        if {$option($name) eq "" && ![dict exists $given $name]} {
            if {[dict exists $optional $name]} {
                continue
            }
            fail $command "option $name is required"
        }
        set option($name) [check_value $command $name [dict get $kinds $name] $option($name)]
    }
    return
}

proc fie::check_value {command name kind value} {
    variable kit
    variable grid
    variable metals
    variable metal_names
    variable devices

    switch -- [lindex $kind 0] {
        length {
            if {![string is double -strict $value] || $value <= 0} {
                fail $command "$name wants a length in um above 0, got \"$value\""
            }
            set steps [expr {$value / $grid}]
            if {abs($steps - round($steps)) > 1e-6} {
                fail $command "$name $value is off the $grid um grid"
            }
            return [format %.3f [expr {round($steps) * $grid}]]
        }
        count {
            if {![string is integer -strict $value] || $value < 1} {
                fail $command "$name wants a whole number of at least 1, got \"$value\""
            }
            return [expr {int($value)}]
        }
        weights {
            if {[catch {llength $value} size] || $size == 0} {
                fail $command "$name wants a list of whole numbers of at least 1, got \"$value\""
            }
            foreach weight $value {
                if {![string is integer -strict $weight] || $weight < 1} {
                    fail $command "$name wants a list of whole numbers of at least 1, got \"$value\""
                }
            }
            return $value
        }
        names {
            if {[catch {llength $value} size] || $size == 0} {
                fail $command "$name wants a list of names, got \"$value\""
            }
            foreach item $value {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $item]} {
                    fail $command "$name wants names of letters, digits and _ only, got \"$item\""
                }
            }
            if {[llength [lsort -unique $value]] != $size} {
                fail $command "$name names one item twice in \"$value\""
            }
            return $value
        }
        choice {
            set allowed [lrange $kind 1 end]
            if {$value ni $allowed} {
                fail $command "$name wants one of [join $allowed {, }], got \"$value\""
            }
            return $value
        }
        layer {
            foreach magic $metals kit_name $metal_names {
                if {[string tolower $value] in [list $magic [string tolower $kit_name]]} {
                    return $magic
                }
            }
            fail $command "$name wants one of [join $metal_names {, }] or Magic's [lindex $metals 0] to [lindex $metals end], got \"$value\""
        }
        device {
            dict for {kit_name short} $devices {
                if {$value in [list $kit_name $short]} {
                    return $short
                }
            }
            if {[regexp {^sg13_lv_[np]mos$} $value]} {
                fail $command "$name $value is a thin-oxide device, and fietile draws [join [dict keys $devices] { and }] only"
            }
            fail $command "$name wants one of [join [dict keys $devices] {, }] or the short forms [join [dict values $devices] {, }], got \"$value\""
        }
        name {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                fail $command "$name wants letters, digits and _ only, got \"$value\""
            }
            return $value
        }
        dir {
            if {![file isdirectory $value] || ![file writable $value]} {
                fail $command "$name wants a writable folder, got \"$value\""
            }
            return $value
        }
        kit {
            if {$value ne $kit} {
                fail $command "kit \"$value\" is not supported, fietile draws for $kit only"
            }
            if {[loaded_kit] ne $kit} {
                fail $command "kit $kit is asked for but Magic has \"[loaded_kit]\" loaded"
            }
            return $value
        }
        default {
            error "fie::check_value: unknown kind \"$kind\" for $name"
        }
    }
}

# Names

# A finger leaf is named after its device, W and L, so hvn with W = 2.0 and
# L = 0.5 becomes hvn_2p0x0p5.
proc fie::finger_name {device width length} {
    set size [format %sx%s [fie::size_text $width] [fie::size_text $length]]
    return ${device}_$size
}

proc fie::size_text {value} {
    return [string map {. p} [number_text $value]]
}

# A length in um as a designer writes it, 1.0 or 0.45
proc fie::number_text {value} {
    set text [string trimright [format %.3f $value] 0]
    if {[string index $text end] eq "."} {
        append text 0
    }
    return $text
}

# Cells

proc fie::new_cell {name {command fie::new_cell}} {
    check_value $command "the cell name" name $name
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name
    }

    # Magic won't delete a cell that another loaded cell places, so a cell
    # drawn again in the same session is emptied instead.
    if {[cellname list exists $name] ne "0"} {
        load $name
        select clear
        box values -1000000 -1000000 1000000 1000000
        select area
        delete
        foreach entry [property] {
            property [lindex $entry 0] ""
        }
    } else {
        cellname create $name
        load $name
    }
    box values 0 0 0 0
}

# Check the cell with Magic's rules and only then write it, so that a cell
# with a fault leaves no file behind. The timestamp is zeroed because Magic
# stamps the time of saving, and the committed views must rebuild to equal
# files.
proc fie::save_cell {command name dir generator} {
    load $name
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors ne "" && [lindex $errors end] > 0} {
        set reasons [join [drc listall why] "; "]
        fail $command "cell $name has Magic DRC errors, not written: $reasons"
    }
    select clear

    property generated_by $generator
    set here [pwd]
    cd $dir
    set status [catch {save $name} message]
    cd $here
    set file [file join $dir $name.mag]
    if {$status || ![file exists $file]} {
        fail $command "could not write $file: $message"
    }

    set channel [open $file r]
    set text [read $channel]
    close $channel
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

proc fie::bbox {name} {
    load $name
    select top cell
    set corners [box values]
    select clear
    return $corners
}

proc fie::write_gds {name file} {
    load $name
    gds write $file
    if {![file exists $file]} {
        error "fie::write_gds: Magic wrote no $file"
    }
    return $file
}

# Rows of fingers

# fie::pair and fie::mirror draw one row of finger leaves with its routing.
# Fingers abut by mirroring, so that each shares its contact columns with
# its neighbours and the columns alternate between source and drain along
# an island of diffusion. Nets run on Metal2 buses, below the row for the
# columns and above it for the gates, and come up on Metal1 stubs through
# Via1 contacts drawn in the row itself.
namespace eval fie {
    # The tap leaf's tile. The box of a row is a whole number of tiles, so
    # that a ring or tap column tiles around it.
    variable tile 0.5

    # Buses are as wide as a Via1 pad and 0.7 um apart, which keeps the
    # 0.24 um that Metal2 wider than 0.39 um needs along a long run (M2.e).
    variable row {
        bus_pitch  0.7
        bus_offset 0.5
        pad        0.2
        cut        0.1
        stub       0.08
    }
}

# Two islands stand apart by the diffusion spacing of 0.21 um (Act.b) plus
# the 0.15 um that the leaf's diffusion reaches past each column, or by a
# contact pad and the Metal1 spacing of 0.18 um (M1.b), whichever is wider,
# since the end columns of two islands may both hold a contact on one bus.
proc fie::break_gap {} {
    variable row
    set pad [dict get $row pad]
    return [format %.3f [expr {max(2 * 0.15 + 0.21, 2 * $pad + 0.18)}]]
}

# A leaf counts as drawn when Magic has it loaded or finds its .mag on the
# cell search path, and one on the path is loaded here. Magic's load of a
# name it can't find makes a new empty cell, so the path is searched first.
# how, when given, tells the user how to draw the leaf.
proc fie::require_leaf {command cell what {how ""}} {
    if {[cellname list exists $cell] ne "0"} {
        return
    }
    set folders [path search]
    foreach folder $folders {
        if {[file exists [file join $folder $cell.mag]]} {
            load $cell
            return
        }
    }
    set message "the $what $cell is not drawn, it is neither loaded nor on Magic's cell path ($folders)"
    if {$how ne ""} {
        append message ", $how"
    }
    fail $command $message
}

# The finger leaf of a device and size, with the command that draws it
# when it is missing
proc fie::require_finger {command device width length} {
    set finger [finger_name $device $width $length]
    set w [number_text $width]
    set l [number_text $length]
    require_leaf $command $finger "finger leaf" \
        "draw it with \"leaf::finger $finger -dev $device -w $w -l $l\" from leaf/draw.tcl, or add it to the leaf table there"
    return $finger
}

# Pitch and height of a finger leaf, the height of its column centres and
# the span of its gate contact, in microns.
proc fie::finger_geometry {command finger} {
    require_leaf $command $finger "finger leaf"
    set previous [lindex [units] 0]
    units microns
    load $finger
    set box [property FIXED_BBOX]
    set ports {}
    foreach port {D G S} {
        box values 0 0 0 0
        findlabel $port
        lappend ports $port [box values]
    }
    units $previous

    if {[llength $box] != 4} {
        fail $command "the finger leaf $finger has no abutment box"
    }
    foreach {port area} $ports {
        if {$area eq {0 0 0 0}} {
            fail $command "the finger leaf $finger has no port $port"
        }
    }
    lassign $box x1 y1 x2 y2
    lassign [dict get $ports S] - s1 - s2
    lassign [dict get $ports G] - g2 - g4
    return [dict create \
        pitch [expr {$x2 - $x1}] \
        height [expr {$y2 - $y1}] \
        middle [expr {($s1 + $s2) / 2.0}] \
        gate_low $g2 \
        gate_high $g4]
}

# Breaks

# Column c of a row lies between fingers c-1 and c. Within an island the
# columns alternate between source and drain, so every column between
# fingers of two devices has to be a source, and two such columns an odd
# number of columns apart need a break between them. Going from the left,
# each island runs as far as one choice of source columns allows, which
# gives the fewest breaks. Returns the columns that are broken.
proc fie::row_breaks {order} {
    set breaks {}
    set start 0
    set count [llength $order]
    while {$start < $count} {
        set farthest $start
        foreach parity {0 1} {
            set end $start
            while {$end + 1 < $count} {
                set column [expr {$end + 1}]
                if {[lindex $order $end] ne [lindex $order $column] && ($column - $start) % 2 != $parity} {
                    break
                }
                incr end
            }
            set farthest [expr {max($farthest, $end)}]
        }
        if {$farthest + 1 < $count} {
            lappend breaks [expr {$farthest + 1}]
        }
        set start [expr {$farthest + 1}]
    }
    return $breaks
}

# The breaks of the order read from the right, in columns of the order
# itself.
proc fie::row_breaks_reversed {order} {
    set count [llength $order]
    set breaks {}
    foreach column [row_breaks [lreverse $order]] {
        lappend breaks [expr {$count - $column}]
    }
    return [lsort -integer $breaks]
}

# The breaks with their mirror images added, so that the islands lie
# symmetric about the row's centre.
proc fie::symmetric_breaks {order breaks} {
    set count [llength $order]
    set all $breaks
    foreach column $breaks {
        lappend all [expr {$count - $column}]
    }
    return [lsort -integer -unique $all]
}

# Plan

# Places the fingers of order, with breaks at the given columns and a
# dummy island at each end, and drains maps each device to its drain net.
# Returns a dict with the fingers, each a dict of use name, device, x and
# flip of its origin, gate x, its two columns and which one is the drain,
# the columns as a dict of x to net, and the width from the first column
# to the last. Every x of the plan counts from the left dummy's outer
# column.
proc fie::row_plan {order breaks dummies pitch drains} {
    set gap [break_gap]

    # Islands
    set islands {}
    lappend islands [list dummy [lrepeat $dummies dummy] 0]
    set first 0
    foreach column [concat $breaks [llength $order]] {
        set devices [lrange $order $first [expr {$column - 1}]]
        set source $first
        for {set c [expr {$first + 1}]} {$c < $column} {incr c} {
            if {[lindex $order [expr {$c - 1}]] ne [lindex $order $c]} {
                set source $c
                break
            }
        }
        lappend islands [list active $devices [expr {($source - $first) % 2}]]
        set first $column
    }
    lappend islands [list dummy [lrepeat $dummies dummy] 0]

    # Fingers
    set fingers {}
    set columns [dict create]
    set used [dict create]
    set x 0.0
    foreach island $islands {
        lassign $island kind devices parity
        set k 0
        foreach device $devices {
            set left [expr {$x + $k * $pitch}]
            set right [expr {$left + $pitch}]
            set flip [expr {$k % 2 != $parity}]
            if {$flip} {
                lassign [list $right $left] source drain
            } else {
                lassign [list $left $right] source drain
            }
            set index [expr {[dict exists $used $device] ? [dict get $used $device] : 0}]
            dict set used $device [expr {$index + 1}]
            if {$kind eq "dummy"} {
                set source_net R
                set drain_net R
            } else {
                set source_net S
                set drain_net [dict get $drains $device]
            }
            foreach {column net} [list $source $source_net $drain $drain_net] {
                set key [format %.3f $column]
                if {[dict exists $columns $key] && [dict get $columns $key] ne $net} {
                    error "fie::row_plan: column at $key um is both [dict get $columns $key] and $net"
                }
                dict set columns $key $net
            }
            lappend fingers [dict create name ${device}_$index device $device \
                x $source flip $flip left $left right $right drain $drain \
                gate [expr {($left + $right) / 2.0}]]
            incr k
        }
        set x [expr {$x + $k * $pitch + $gap}]
    }
    set width [expr {$x - $gap}]
    return [dict create fingers $fingers columns $columns width $width]
}

# Distance of each device's centroid from the row's centre, in microns.
proc fie::centroid_offsets {plan} {
    set centre [expr {[dict get $plan width] / 2.0}]
    set sums [dict create]
    foreach finger [dict get $plan fingers] {
        set device [dict get $finger device]
        if {$device ne "dummy"} {
            dict lappend sums $device [dict get $finger gate]
        }
    }
    set offsets [dict create]
    dict for {device gates} $sums {
        set mean [expr {[tcl::mathop::+ {*}$gates] / double([llength $gates])}]
        dict set offsets $device [expr {abs($mean - $centre)}]
    }
    return $offsets
}

# Drawing

proc fie::paint_rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc fie::contact {x y} {
    variable row
    set pad [dict get $row pad]
    set cut [dict get $row cut]
    paint_rect metal1 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_rect metal2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    paint_rect m2c [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Draws a planned row into the cell being edited. In routing, below lists
# the buses under the row from the row outwards and above the gate buses
# over it, gates maps each device to its gate net, a device in diodes has
# its gates tied to its drain columns, and ports are made in the order of
# ports.
proc fie::row_draw {finger geometry plan routing} {
    variable tile
    variable row
    dict with routing {}
    set pad [dict get $row pad]
    set stub [dict get $row stub]
    set height [dict get $geometry height]
    set middle [dict get $geometry middle]
    set gate_low [dict get $geometry gate_low]
    set gate_high [dict get $geometry gate_high]
    set gate_centre [expr {($gate_low + $gate_high) / 2.0}]

    # Bus spans
    set span [dict create]
    dict for {column net} [dict get $plan columns] {
        dict lappend span $net $column
    }
    foreach item [dict get $plan fingers] {
        set device [dict get $item device]
        if {$device ne "dummy"} {
            dict lappend span [dict get $gates $device] [dict get $item gate]
        }
    }

    # Bus heights
    # A net takes the first level from the row outwards where its span
    # clears the nets already there. The two drains of a pair whose devices
    # lie on either side of the centre then share a level, so that each sees
    # the same neighbours, and each runs out to its own edge of the row.
    set step [dict get $row bus_pitch]
    set offset [dict get $row bus_offset]
    set level [dict create]
    set shared [dict create]
    foreach side {below above} {
        set taken {}
        foreach net [set $side] {
            if {![dict exists $span $net]} {
                error "fie::row_draw: the bus $net has no column or gate"
            }
            set low [expr {[tcl::mathfunc::min {*}[dict get $span $net]] - $pad}]
            set high [expr {[tcl::mathfunc::max {*}[dict get $span $net]] + $pad}]
            set k 0
            while {$k < [llength $taken]} {
                set clear 1
                foreach other [lindex $taken $k] {
                    lassign $other - other_low other_high
                    if {$low < $other_high + 0.3 && $other_low < $high + 0.3} {
                        set clear 0
                    }
                }
                if {$clear} {
                    break
                }
                incr k
            }
            if {$k == [llength $taken]} {
                lappend taken {}
            }
            lset taken $k [lsort -real -index 1 [concat [lindex $taken $k] [list [list $net $low $high]]]]
            if {$side eq "below"} {
                dict set level $net [expr {-$offset - $k * $step}]
            } else {
                dict set level $net [expr {$height + $offset + $k * $step}]
            }
        }
        foreach nets $taken {
            foreach item $nets {
                dict set shared [lindex $item 0] $nets
            }
        }
    }

    # Box
    # The row sits in the middle of a box of whole tiles that holds every
    # pad and bus.
    set content [expr {[dict get $plan width] + 2 * $pad}]
    set box_width [expr {ceil($content / $tile - 1e-9) * $tile}]
    set shift [expr {round(($box_width - $content) / 2 / 0.005) * 0.005 + $pad}]
    set lowest [tcl::mathfunc::min {*}[lmap net $below {dict get $level $net}]]
    set highest [tcl::mathfunc::max {*}[lmap net $above {dict get $level $net}]]
    set bottom [expr {floor(($lowest - $pad) / $tile + 1e-9) * $tile}]
    set top [expr {ceil(($highest + $pad) / $tile - 1e-9) * $tile}]

    # Fingers
    foreach item [dict get $plan fingers] {
        set x [format %.3f [expr {[dict get $item x] + $shift}]]
        box values 0 0 0 0
        if {[dict get $item flip]} {
            getcell $finger child 0 0 parent ${x}um 0um h
        } else {
            getcell $finger child 0 0 parent ${x}um 0um
        }
        identify [dict get $item name]
    }

    # Source and drain columns
    dict for {column net} [dict get $plan columns] {
        set x [expr {$column + $shift}]
        set y [dict get $level $net]
        paint_rect metal1 [expr {$x - $stub}] $y [expr {$x + $stub}] $middle
        contact $x $y
    }

    # Gates, dummy ties and diodes
    foreach item [dict get $plan fingers] {
        set device [dict get $item device]
        set x [expr {[dict get $item gate] + $shift}]
        if {$device eq "dummy"} {
            set ties [list [dict get $item left] [dict get $item right]]
        } elseif {$device in $diodes} {
            set ties [list [dict get $item drain]]
        } else {
            set ties {}
        }
        foreach column $ties {
            set column [expr {$column + $shift}]
            paint_rect metal1 [expr {$column - $stub}] $middle [expr {$column + $stub}] $gate_high
            paint_rect metal1 [expr {min($column, $x) - $stub}] $gate_low [expr {max($column, $x) + $stub}] $gate_high
        }
        if {$device ne "dummy"} {
            set y [dict get $level [dict get $gates $device]]
            paint_rect metal1 [expr {$x - $stub}] $gate_centre [expr {$x + $stub}] $y
            contact $x $y
        }
    }

    # Buses and ports
    # The first bus of a level reaches the row's left edge and the last its
    # right edge, and each port sits at its bus's outer end.
    set left [expr {$shift - $pad}]
    set right [expr {$shift + [dict get $plan width] + $pad}]
    set ends [dict create]
    dict for {net y} $level {
        set nets [dict get $shared $net]
        lassign [lindex $nets [lsearch -index 0 $nets $net]] - low high
        set low [expr {$low + $shift}]
        set high [expr {$high + $shift}]
        set label_x $low
        if {$net eq [lindex $nets end 0]} {
            set high $right
            set label_x [expr {$right - 2 * $pad}]
        }
        if {$net eq [lindex $nets 0 0]} {
            set low $left
            set label_x $left
        }
        paint_rect metal2 $low [expr {$y - $pad}] $high [expr {$y + $pad}]
        dict set ends $net $label_x
    }
    set index 0
    foreach net $ports {
        set y [dict get $level $net]
        set x [dict get $ends $net]
        box {*}[lmap value [list $x [expr {$y - $pad}] [expr {$x + 2 * $pad}] [expr {$y + $pad}]] {format %.3fum $value}]
        label $net c metal2
        select area label
        port make [incr index]
        select clear
    }

    # NWell of a PMOS row
    # The well covers the whole box and reaches 0.62 um past it, as the
    # leaf's well does past its own, so that the NWell of an ntap ring one
    # tile clear of the box merges with it and ties the body.
    if {$well} {
        paint_rect nwell -0.62 [expr {$bottom - 0.62}] [expr {$box_width + 0.62}] [expr {$top + 0.62}]
    }
    property FIXED_BBOX [lmap value [list 0 $bottom $box_width $top] {format %.3f $value}]
}

# Commands

foreach command {pair mirror ring caparray shield} {
    source [file join [file dirname [info script]] $command.tcl]
}
unset command
