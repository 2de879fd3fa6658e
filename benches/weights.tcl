# Usage: tclsh benches/weights.tcl NETLIST CELL

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. sizing table.tcl]
source [file join [file dirname [info script]] .. sizing spice.tcl]
source [file join [file dirname [info script]] .. sizing cdac.tcl]

namespace eval weights {
    # Coupling that a group's feed may add to the top plate beyond its
    # share of the units' own parasitics
    variable budget 0.4e-15
}

proc weights::value {text} {
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]} {
        return ""
    }
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set suffix [string tolower $suffix]
    if {![dict exists $scales $suffix]} {
        return ""
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# The MIM devices and wiring capacitors of one cell of an extracted
# netlist. Each device gives its bottom-plate net and its w and l in um,
# each capacitor its two nets and value in F.
proc weights::read {file cell} {
    if {![file readable $file]} {
        error "weights: no extracted netlist at $file"
    }
    set channel [open $file r]
    set lines [split [::read $channel] \n]
    close $channel

    set inside 0
    set found 0
    set devices {}
    set wiring {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            incr found $inside
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> top bottom parameters]} {
            set sizes [dict create]
            foreach parameter $parameters {
                if {![regexp {^([wl])=(\S+)$} $parameter -> key text] || [set size [value $text]] eq ""} {
                    error "weights: $file line $number has a cap_cmim parameter that is not read: $parameter"
                }
                dict set sizes $key [expr {$size * 1e6}]
            }
            if {![dict exists $sizes w] || ![dict exists $sizes l]} {
                error "weights: $file line $number has a cap_cmim without w and l"
            }
            lappend devices [list $top $bottom [dict get $sizes w] [dict get $sizes l]]
        } elseif {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b text]} {
            set capacitance [value $text]
            if {$capacitance eq ""} {
                error "weights: $file line $number gives a capacitor that is not a number: $text"
            }
            lappend wiring [list $a $b $capacitance]
        } elseif {![regexp {^[Rr]\S*\s+\S+\s+\S+\s+\S+$} $line]} {
            error "weights: $file line $number is not a cap_cmim, capacitor or resistor: $line"
        }
    }
    if {$found != 1} {
        error "weights: $file holds [expr {$found ? "$found cells" : "no cell"}] $cell"
    }
    if {[llength $devices] == 0} {
        error "weights: $cell in $file holds no cap_cmim"
    }
    return [dict create devices $devices wiring $wiring]
}

# Each group's units, MIM capacitance and wiring capacitance to the top
# plate. A device with both plates on one net is a dummy and is left out.
proc weights::groups {netlist model top} {
    set groups [dict create]
    foreach device [dict get $netlist devices] {
        lassign $device device_top bottom w l
        if {$device_top eq $bottom} {
            continue
        }
        if {$device_top ne $top} {
            error "weights: a cap_cmim has its top plate on $device_top, not on $top"
        }
        set capacitance [expr {[dict get $model area] * $w * $l + 2.0 * [dict get $model perimeter] * ($w + $l)}]
        if {![dict exists $groups $bottom]} {
            dict set groups $bottom [dict create units 0 mim 0.0 wiring 0.0]
        }
        dict set groups $bottom units [expr {[dict get $groups $bottom units] + 1}]
        dict set groups $bottom mim [expr {[dict get $groups $bottom mim] + $capacitance}]
    }
    if {[dict size $groups] == 0} {
        error "weights: no cap_cmim has its top plate on $top"
    }
    foreach capacitor [dict get $netlist wiring] {
        lassign $capacitor a b capacitance
        if {$a eq $top && [dict exists $groups $b]} {
            set group $b
        } elseif {$b eq $top && [dict exists $groups $a]} {
            set group $a
        } else {
            continue
        }
        dict set groups $group wiring [expr {[dict get $groups $group wiring] + $capacitance}]
    }
    return $groups
}

# Every unit carries some wiring to the top plate of its own, which scales
# the whole array and changes only the gain. A group's offset is its wiring
# less its units' share of the array's wiring, and that is what moves its
# weight against the others.
proc weights::offsets {groups} {
    set units 0
    set wiring 0.0
    dict for {group figures} $groups {
        incr units [dict get $figures units]
        set wiring [expr {$wiring + [dict get $figures wiring]}]
    }
    set per_unit [expr {$wiring / $units}]
    set offsets [dict create]
    dict for {group figures} $groups {
        dict set offsets $group [expr {[dict get $figures wiring] - [dict get $figures units] * $per_unit}]
    }
    return [list $per_unit $offsets]
}

# The group whose offset lies furthest from zero, the first of equals
proc weights::worst {offsets} {
    set worst ""
    dict for {group offset} $offsets {
        if {$worst eq "" || abs($offset) > abs([dict get $offsets $worst])} {
            set worst $group
        }
    }
    return $worst
}

proc weights::main {arguments} {
    variable budget
    if {[llength $arguments] != 2} {
        error "usage: tclsh benches/weights.tcl NETLIST CELL"
    }
    lassign $arguments file cell
    set netlist [read $file $cell]
    set model [cdac::corner_model tt]
    set groups [groups $netlist $model TOP]
    lassign [offsets $groups] per_unit offsets
    set worst [worst $offsets]

    set top_other 0.0
    foreach capacitor [dict get $netlist wiring] {
        lassign $capacitor a b capacitance
        if {($a eq "TOP" && ![dict exists $groups $b]) || ($b eq "TOP" && ![dict exists $groups $a])} {
            set top_other [expr {$top_other + $capacitance}]
        }
    }

    set figures [dict create]
    foreach group [lsort -dictionary [dict keys $groups]] {
        set name [string tolower $group]
        dict with groups $group {}
        dict set figures ${name}_units $units
        dict set figures ${name}_mim_fF [expr {$mim * 1e15}]
        dict set figures ${name}_weight_fF [expr {($mim + $wiring) * 1e15}]
        dict set figures ${name}_excess_fF [expr {$wiring * 1e15}]
        dict set figures ${name}_offset_fF [expr {[dict get $offsets $group] * 1e15}]
    }
    dict set figures per_unit_fF [expr {$per_unit * 1e15}]
    dict set figures top_other_fF [expr {$top_other * 1e15}]
    dict set figures worst_offset_fF [expr {abs([dict get $offsets $worst]) * 1e15}]
    dict set figures offsets_ok [expr {abs([dict get $offsets $worst]) <= $budget ? 1 : 0}]
    puts "weights: MIM from the kit's tt area and perimeter terms, wiring from $file"
    puts "weights: worst offset in group $worst"
    measure::print $figures
}

measure::run_script [info script] {weights::main $argv}
