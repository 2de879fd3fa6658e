# Current mirror

# A reference and one or more outputs in one row, each device the number
# of fingers that -ratio gives it, in the order reference first. All gates
# share G, and the reference's gates are tied to its drain D0 in the cell,
# so that it is the mirror's diode.
#
# The centroid style builds the row from the centre outwards. One finger of
# each device with an odd count goes to the middle, the reference nearest
# the centre, and the remaining fingers go in pairs, one on each side,
# each device's pairs together to keep the breaks few. The interdigit style
# spreads each device evenly along the row, taking at each place the device
# that is furthest behind its share.
#
# Without -w and -l the mirror takes the 1.0/0.6 um finger, the comparator's
# own, whose length keeps the gate within the oxide rating of sg13_hv_nmos.
proc fie::mirror {name args} {
    options fie::mirror $args {
        -dev     device                        {}
        -w       length                        1.0
        -l       length                        0.6
        -ratio   weights                       {}
        -style   {choice centroid interdigit}  centroid
        -dummies count                         1
        -dir     dir                           .
    } option
    check_value fie::mirror "the cell name" name $name
    set ratio $option(-ratio)
    if {[llength $ratio] < 2} {
        fail fie::mirror "-ratio wants a reference and at least one output, got \"$ratio\""
    }

    # Devices
    set devices {}
    set drains {}
    set gates {}
    set index 0
    foreach count $ratio {
        set device [expr {$index == 0 ? "ref" : "out$index"}]
        lappend devices $device $count
        lappend drains $device D$index
        lappend gates $device G
        incr index
    }

    # Order and breaks
    set finger [require_finger fie::mirror $option(-dev) $option(-w) $option(-l)]
    set geometry [finger_geometry fie::mirror $finger]
    set pitch [dict get $geometry pitch]
    if {$option(-style) eq "centroid"} {
        set order [mirror_centroid_order $devices]
        set best ""
        foreach breaks [list [row_breaks $order] [row_breaks_reversed $order]] {
            set breaks [symmetric_breaks $order $breaks]
            set plan [row_plan $order $breaks $option(-dummies) $pitch $drains]
            set worst [tcl::mathfunc::max {*}[dict values [centroid_offsets $plan]]]
            if {$best eq "" || $worst < $best} {
                set best $worst
                set chosen $plan
            }
        }
        set plan $chosen
        dict for {device offset} [centroid_offsets $plan] {
            if {$offset > $pitch / 2 + 1e-6} {
                fail fie::mirror "-style centroid can't centre every device of -ratio {$ratio}, the centroid of $device lies [format %.3f $offset] um off the centre, more than half the finger pitch of [format %.3f $pitch] um"
            }
        }
    } else {
        set order [mirror_interdigit_order $devices]
        set plan [row_plan $order [row_breaks $order] $option(-dummies) $pitch $drains]
    }

    # Row
    set outputs [lrange [dict values $drains] 1 end]
    new_cell $name fie::mirror
    row_draw $finger $geometry $plan [dict create \
        below [concat D0 $outputs S R] \
        above G \
        gates $gates \
        diodes ref \
        ports [concat [dict values $drains] G S R] \
        well [expr {$option(-dev) eq "hvp"}]]
    return [save_cell fie::mirror $name $option(-dir) fie::mirror]
}

# Orders

# devices is a dict of device to finger count, reference first.
proc fie::mirror_centroid_order {devices} {
    set middle {}
    set side {}
    dict for {device count} $devices {
        if {$count % 2} {
            if {[llength $middle] % 2} {
                lappend middle $device
            } else {
                set middle [linsert $middle 0 $device]
            }
        }
        lappend side {*}[lrepeat [expr {$count / 2}] $device]
    }
    return [concat [lreverse $side] $middle $side]
}

proc fie::mirror_interdigit_order {devices} {
    set placed [dict map {device count} $devices {expr 0}]
    set total [tcl::mathop::+ {*}[dict values $devices]]
    set order {}
    for {set slot 0} {$slot < $total} {incr slot} {
        set next ""
        dict for {device count} $devices {
            set done [dict get $placed $device]
            if {$done == $count} {
                continue
            }
            set behind [expr {($done + 0.5) / $count}]
            if {$next eq "" || $behind < $lowest} {
                set next $device
                set lowest $behind
            }
        }
        lappend order $next
        dict incr placed $next
    }
    return $order
}
