# Matched pair

# Two devices A and B of nf fingers each in one row, with a shared source.
# The style names the order of the fingers, repeated along the row until
# each device has its nf. ABBA and AABB repeat a unit of two fingers per
# device, so they need an even nf. ABAB repeats A B and takes any nf, which
# gives the comparator's pair of one finger each.
namespace eval fie {
    variable pair_units {
        ABBA {A B B A}
        ABAB {A B}
        AABB {A A B B}
    }
}

proc fie::pair {name args} {
    variable pair_units
    options fie::pair $args {
        -dev     device                  {}
        -w       length                  {}
        -l       length                  {}
        -nf      count                   2
        -style   {choice ABBA ABAB AABB} ABBA
        -dummies count                   1
        -dir     dir                     .
    } option
    check_value fie::pair "the cell name" name $name

    # Order
    set nf $option(-nf)
    set style $option(-style)
    set unit [dict get $pair_units $style]
    set per_unit [expr {[llength $unit] / 2}]
    if {$nf % $per_unit != 0} {
        fail fie::pair "-style $style needs an -nf that is a multiple of $per_unit, got $nf"
    }
    set order {}
    for {set i 0} {$i < $nf / $per_unit} {incr i} {
        lappend order {*}$unit
    }

    # Plan
    set finger [require_finger fie::pair $option(-dev) $option(-w) $option(-l)]
    set geometry [finger_geometry fie::pair $finger]
    set breaks [symmetric_breaks $order [row_breaks $order]]
    set plan [row_plan $order $breaks $option(-dummies) [dict get $geometry pitch] {A DA B DB}]

    # Row
    new_cell $name fie::pair
    row_draw $finger $geometry $plan [dict create \
        below {DA DB S R} \
        above {GA GB} \
        gates {A GA B GB} \
        diodes {} \
        ports {DA DB GA GB S R} \
        well [expr {$option(-dev) eq "hvp"}]]
    return [save_cell fie::pair $name $option(-dir) fie::pair]
}
