source tests/harness.tcl
source benches/weights.tcl

set model [cdac::corner_model tt]
set unit [cdac::unit_capacitance $model 2.6]
set folder [harness::temporary_folder]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# An extracted cell of three groups and a dummy, with wiring of A, B and C
# to the top plate in fF
proc netlist {a b c {extra ""}} {
    set lines [list "* cell, extracted by Magic" ".subckt cell TOP A B C VSS" \
        "X0 TOP A cap_cmim l=2.6u w=2.6u" \
        "X1 TOP B cap_cmim l=2.6u w=2.6u" "X2 TOP B cap_cmim l=2.6u w=2.6u" \
        "X3 TOP C cap_cmim l=2.6u w=2.6u" "X4 TOP C cap_cmim l=2.6u w=2.6u" \
        "X5 TOP C cap_cmim l=2.6u w=2.6u" "X6 TOP C cap_cmim l=2.6u w=2.6u" \
        "X7 VSS VSS cap_cmim l=2.6u w=2.6u" \
        "Cw0 A TOP ${a}e-15" "Cw1 TOP B ${b}e-15" "Cw2 C TOP ${c}e-15" \
        "Cw3 TOP VSS 1e-14" "Cw4 A B 1e-16" \
        "Rfloat0 untied_substrate 0 1e15"]
    if {$extra ne ""} {
        lappend lines $extra
    }
    lappend lines ".ends cell"
    return [join $lines \n]\n
}

proc figures {a b c} {
    global folder model
    set file [write_file [file join $folder cell.spice] [netlist $a $b $c]]
    set groups [weights::groups [weights::read $file cell] $model TOP]
    lassign [weights::offsets $groups] per_unit offsets
    list $groups $per_unit $offsets [weights::worst $offsets]
}

proc rounded {values} {
    lmap value $values {format %.4f [expr {$value * 1e15}]}
}

# Worked by hand: the wiring is 0.5, 0.6 and 1.2 fF over 7 units, 0.328571
# fF a unit, so A's offset is 0.5 - 0.328571, B's 0.6 - 2 x 0.328571 and
# C's 1.2 - 4 x 0.328571.
harness::case groups/hand {
    lassign [figures 0.5 0.6 1.2] groups per_unit offsets worst
    list [dict get $groups A units] [dict get $groups B units] [dict get $groups C units] \
        [rounded [list [dict get $groups A mim] [dict get $groups C mim] $per_unit]] \
        [rounded [dict values $offsets]] $worst
} [list 1 2 4 [rounded [list $unit [expr {4 * $unit}] 0.328571e-15]] {0.1714 -0.0571 -0.1143} A]

harness::case groups/dummy_left_out {
    lassign [figures 0.5 0.6 1.2] groups
    lsort [dict keys $groups]
} {A B C}

# Just inside and just past the budget. A's offset is 6/7 of its wiring
# less 1.8/7 fF from B and C.
foreach {case wiring expected} {
    budget_under 0.755    {0.390 1}
    budget_over  0.778333 {0.410 0}
} {
    harness::case offsets/$case {
        lassign [figures $wiring 0.6 1.2] groups per_unit offsets worst
        list [format %.3f [expr {[dict get $offsets A] * 1e15}]] [expr {abs([dict get $offsets $worst]) <= $weights::budget}]
    } $expected
}

# The worst is the largest magnitude in either order and of either sign
harness::case worst/negative_last {weights::worst {A 0.3e-15 B 0.1e-15 C -0.35e-15}} C
harness::case worst/negative_first {weights::worst {A -0.35e-15 B 0.1e-15 C 0.3e-15}} A
harness::case worst/positive_last {weights::worst {A -0.3e-15 B 0.1e-15 C 0.35e-15}} C
harness::case worst/positive_first {weights::worst {A 0.35e-15 B 0.1e-15 C -0.3e-15}} A

# Refusals

harness::refuses refuses/missing {weights::read [file join $folder absent.spice] cell} \
    "weights: no extracted netlist at *absent.spice"
harness::refuses refuses/no_cell {
    weights::read [write_file [file join $folder other.spice] [netlist 0.5 0.6 1.2]] other
} "weights: * holds no cell other"
harness::refuses refuses/garbled_line {
    weights::read [write_file [file join $folder garbled.spice] [netlist 0.5 0.6 1.2 "M1 a b c d nmos"]] cell
} "weights: * line 17 is not a cap_cmim, capacitor or resistor: M1 a b c d nmos"
harness::refuses refuses/garbled_value {
    weights::read [write_file [file join $folder value.spice] [netlist 0.5 0.6 1.2 "Cw9 A TOP lots"]] cell
} "weights: * line 17 gives a capacitor that is not a number: lots"
harness::refuses refuses/garbled_size {
    weights::read [write_file [file join $folder size.spice] [netlist 0.5 0.6 1.2 "X9 TOP A cap_cmim l=2.6u w=wide"]] cell
} "weights: * line 17 has a cap_cmim parameter that is not read: w=wide"
harness::refuses refuses/no_devices {
    weights::read [write_file [file join $folder empty.spice] ".subckt cell TOP A\nCw0 A TOP 1e-15\n.ends cell\n"] cell
} "weights: cell in * holds no cap_cmim"
harness::refuses refuses/other_top {
    set file [write_file [file join $folder flipped.spice] [netlist 0.5 0.6 1.2 "X9 A TOP cap_cmim l=2.6u w=2.6u"]]
    weights::groups [weights::read $file cell] $model TOP
} "weights: a cap_cmim has its top plate on A, not on TOP"
harness::refuses refuses/arguments {weights::main {only_one}} "usage: tclsh benches/weights.tcl NETLIST CELL"

# The script against ngspice. Each group in turn carries 1 V of AC with
# the others held, and the current into the top plate gives its
# capacitance, MIM and wiring together.
harness::case crosscheck/ngspice_ac {
    set file [write_file [file join $folder ac.spice] [netlist 0.5 0.6 1.2]]
    set groups [weights::groups [weights::read $file cell] $model TOP]
    set deck [list "weights cross-check" [spice::models tt] ".include [file normalize $file]" \
        "xcell top a b c 0 cell" "vtop top 0 0"]
    foreach group {a b c} {
        lappend deck "v$group $group 0 0 ac [expr {$group eq "a" ? 1 : 0}]"
    }
    lappend deck ".control" "set num_threads=1" "ac lin 1 1meg 1meg" \
        "let c_a = abs(imag(i(vtop))) / (2 * pi * 1e6)" "print c_a" ".endc" ".end"
    set simulated [dict get [spice::run weights_ac [join $deck \n] c_a] c_a]
    set script [expr {[dict get $groups A mim] + [dict get $groups A wiring]}]
    expr {abs($simulated / $script - 1) < 1e-3 ? "agree" : "ngspice $simulated F, script $script F"}
} agree

harness::done
