# Usage: tclsh benches/strays.tcl NETLIST CELL NET...

source [file join [file dirname [info script]] measure.tcl]

namespace eval strays {
    # Node names that SPICE takes as ground
    variable grounds {0 GND GND!}
}

proc strays::value {text} {
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]} {
        return ""
    }
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set suffix [string tolower $suffix]
    if {![dict exists $scales $suffix]} {
        return ""
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# The wiring capacitors of one cell of an extracted netlist, each as its
# two nets and its value in F, and every net that the cell names. SPICE
# names are not case sensitive, and Magic writes ports in upper case and
# inner nets in lower case, so every name is taken in upper case.
proc strays::read {file cell} {
    if {![file readable $file]} {
        error "strays: no extracted netlist at $file"
    }
    set channel [open $file r]
    set lines [split [::read $channel] \n]
    close $channel

    set inside 0
    set found 0
    set nets [dict create]
    set capacitors {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name ports]} {
            set inside [string equal -nocase $name $cell]
            if {$inside} {
                incr found
                foreach port $ports {
                    dict set nets [string toupper $port] 1
                }
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        set fields [string toupper $line]
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $fields -> a b text]} {
            set capacitance [value $text]
            if {$capacitance eq ""} {
                error "strays: $file line $number gives a capacitor that is not a number: $line"
            }
            lappend capacitors [list $a $b $capacitance]
            set terminals [list $a $b]
        } elseif {[regexp {^R\S*\s+(\S+)\s+(\S+)\s+\S+$} $fields -> a b]} {
            set terminals [list $a $b]
        } elseif {[regexp {^X\S*\s+(.*)$} $fields -> rest]} {
            set terminals [lrange [lmap field $rest {expr {[string first = $field] < 0 ? $field : [break]}}] 0 end-1]
            if {[llength $terminals] == 0} {
                error "strays: $file line $number is a device without nets: $line"
            }
        } else {
            error "strays: $file line $number is not a device, capacitor or resistor: $line"
        }
        foreach net $terminals {
            dict set nets $net 1
        }
    }
    if {$found != 1} {
        error "strays: $file holds [expr {$found ? "$found cells" : "no cell"}] $cell"
    }
    return [dict create capacitors $capacitors nets [dict keys $nets]]
}

# The capacitance of a net to every other net and to ground, in F. A
# capacitor with both ends on the net holds no charge and is left out.
proc strays::of {netlist net} {
    variable grounds
    set net [string toupper $net]
    if {$net ni [dict get $netlist nets]} {
        error "strays: the cell has no net $net"
    }
    set couplings [dict create GROUND 0.0]
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b capacitance
        if {$a eq $net && $b ne $net} {
            set other $b
        } elseif {$b eq $net && $a ne $net} {
            set other $a
        } else {
            continue
        }
        if {$other in $grounds} {
            set other GROUND
        }
        if {![dict exists $couplings $other]} {
            dict set couplings $other 0.0
        }
        dict set couplings $other [expr {[dict get $couplings $other] + $capacitance}]
    }
    return $couplings
}

proc strays::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh benches/strays.tcl NETLIST CELL NET..."
    }
    set nets [lassign $arguments file cell]
    set netlist [read $file $cell]
    set figures [dict create]
    foreach net $nets {
        set net [string toupper $net]
        set couplings [of $netlist $net]
        set total 0.0
        foreach other [lsort -dictionary [dict keys $couplings]] {
            if {$other ne "GROUND"} {
                dict set figures $net.$other [expr {[dict get $couplings $other] * 1e15}]
            }
            set total [expr {$total + [dict get $couplings $other]}]
        }
        dict set figures $net.GROUND [expr {[dict get $couplings GROUND] * 1e15}]
        dict set figures $net.TOTAL [expr {$total * 1e15}]
    }
    puts "strays: capacitance in fF of each net to every other net of $cell in $file"
    measure::print $figures
}

measure::run_script [info script] {strays::main $argv}
