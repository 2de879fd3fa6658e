source tests/harness.tcl
source benches/strays.tcl

set cases tests/cases
set folder [harness::temporary_folder]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The case's cell with one more line before its end
proc cell_with {name line} {
    global cases folder
    set channel [open $cases/strays_cell.spice r]
    set text [read $channel]
    close $channel
    return [write_file [file join $folder $name.spice] [string map [list ".ends cell" "$line\n.ends cell"] $text]]
}

proc rounded {couplings} {
    set result {}
    foreach net [lsort [dict keys $couplings]] {
        lappend result $net [format %.3f [expr {[dict get $couplings $net] * 1e15}]]
    }
    return $result
}

# Worked by hand: GATE has 2.5 + 0.5 fF to VSS, 0.7 + 0.1 fF to PLATE, each
# pair written once in each order, and 0.4 fF to IN. PLATE has 0.25 fF to
# ground.
harness::case couplings/gate {
    rounded [strays::of [strays::read $cases/strays_cell.spice cell] GATE]
} {GROUND 0.000 IN 0.400 PLATE 0.800 VSS 3.000}

harness::case couplings/plate {
    rounded [strays::of [strays::read $cases/strays_cell.spice cell] PLATE]
} {GATE 0.800 GROUND 0.250}

harness::case couplings/lower_case_name {
    rounded [strays::of [strays::read $cases/strays_cell.spice cell] plate]
} {GATE 0.800 GROUND 0.250}

harness::case couplings/both_ends_on_the_net {
    rounded [strays::of [strays::read [cell_with loop "Cw7 gate gate 1e-15"] cell] GATE]
} {GROUND 0.000 IN 0.400 PLATE 0.800 VSS 3.000}

# The script as signoff's benches print, exit status 0
harness::case main/printed {
    exec tclsh benches/strays.tcl $cases/strays_cell.spice cell GATE PLATE
} "strays: capacitance in fF of each net to every other net of cell in $cases/strays_cell.spice
GATE.IN = 0.4
GATE.PLATE = 0.8
GATE.VSS = 3
GATE.GROUND = 0
GATE.TOTAL = 4.2
PLATE.GATE = 0.8
PLATE.GROUND = 0.25
PLATE.TOTAL = 1.05"

# Refusals

harness::refuses refuses/missing_file {strays::read [file join $folder absent.spice] cell} \
    "strays: no extracted netlist at *absent.spice"

harness::refuses refuses/garbled_line {strays::read $cases/strays_garbled.spice cell} \
    "strays: *strays_garbled.spice line 8 is not a device, capacitor or resistor: Cw3 plate gate"

harness::refuses refuses/garbled_value {strays::read [cell_with value "Cw7 gate VSS lots"] cell} \
    "strays: *value.spice line 14 gives a capacitor that is not a number: Cw7 gate VSS lots"

harness::refuses refuses/negative_value {strays::read [cell_with negative "Cw7 gate VSS -1e-15"] cell} \
    "strays: *negative.spice line 14 gives a capacitor that is not a number: Cw7 gate VSS -1e-15"

harness::refuses refuses/continued_line {strays::read [cell_with continued "+ w=1u"] cell} \
    "strays: *continued.spice line 14 is not a device, capacitor or resistor: + w=1u"

harness::refuses refuses/net_not_found {
    strays::of [strays::read $cases/strays_cell.spice cell] CONTROL
} "strays: the cell has no net CONTROL"

harness::refuses refuses/cell_not_found {strays::read $cases/strays_cell.spice other} \
    "strays: *strays_cell.spice holds no cell other"

harness::refuses refuses/arguments {strays::main {netlist.spice cell}} \
    "usage: tclsh benches/strays.tcl NETLIST CELL NET..."

# A failing run prints its reason and exits with status 1.
harness::case main/missing_file_exits {
    list [catch {exec tclsh benches/strays.tcl [file join $folder absent.spice] cell GATE} message] \
        [string match "*strays: no extracted netlist at *absent.spice*" $message]
} {1 1}

harness::done
