# Usage: tclsh netlist/cdac.tcl SIZES OUTPUT

set sizing_folder [file join [file dirname [file normalize [info script]]] .. sizing]
source [file join $sizing_folder table.tcl]
source [file join $sizing_folder cdac.tcl]

namespace eval cdac_netlist {}

proc cdac_netlist::count {sizes name {least 1}} {
    set value [table::get $sizes $name]
    if {![string is double -strict $value] || $value != round($value) || $value < $least} {
        error "$name = $value is not a whole number of at least $least"
    }
    return [expr {int(round($value))}]
}

proc cdac_netlist::length {sizes name} {
    set value [table::get $sizes $name]
    if {$value <= 0} {
        error "$name = $value is not a positive length"
    }
    return [format %g $value]
}

# Fingers of one switch as a single kit device with m, which the kit's
# model passes on as its multiplier. A repeated instance a finger made the
# 512 group alone 51 devices, and sar_front's benches ran three times longer.
proc cdac_netlist::parallel {name drain gate source bulk kind width length count} {
    return "[cdac::device $name $drain $gate $source $bulk $kind $width $length] m=$count"
}

proc cdac_netlist::lines {sizes} {
    set groups $::cdac::groups
    set vss [list [length $sizes cdac_vss_w] [length $sizes cdac_vss_l]]
    set vref [list [length $sizes cdac_vref_w] [length $sizes cdac_vref_l]]
    set vcm [list [length $sizes cdac_vcm_w] [length $sizes cdac_vcm_l]]
    set logic [list [length $sizes cdac_logic_w] [length $sizes cdac_logic_l]]
    set edge [list [length $sizes cdac_logic_w] [length $sizes cdac_edge_l]]

    set bottoms [lmap group [lreverse $groups] {set _ B$group}]
    set controls [concat [lmap group [lreverse $groups] {set _ EN$group}] [lmap group [lreverse $groups] {set _ UP$group}]]
    set lines [list ".subckt cdac_switches $bottoms $controls VREF VCM VDD VSS"]

    foreach group $groups {
        set bottom B$group
        lappend lines "" "* Group $group"

        # Decode: ENB = not EN, ENX = EN again for the VCM gate's PMOS,
        # GREF = not (EN and UP), GSS = not (ENB or UP). A long device with
        # its gate on a rail starves the edge that turns a switch on, so the
        # moving plate is slow and costs no gate charge a cycle. It sits at
        # the rail end of its stack, since in the middle it left one more
        # node floating and the operating point of some mismatch samples
        # failed.
        lappend lines "* Decode $group"
        lappend lines [cdac::device IN$group ENB$group EN$group VSS VSS nmos {*}$logic] \
            [cdac::device IP$group ENB$group EN$group VDD VDD pmos {*}$logic] \
            [cdac::device BN$group ENX$group ENB$group VSS VSS nmos {*}$logic] \
            [cdac::device BP$group ENX$group ENB$group VDD VDD pmos {*}$logic] \
            [cdac::device RN${group}_A GREF$group EN$group NAND$group VSS nmos {*}$logic] \
            [cdac::device RN${group}_B NAND$group UP$group SLOWN$group VSS nmos {*}$logic] \
            [cdac::device RN${group}_E SLOWN$group VDD VSS VSS nmos {*}$edge] \
            [cdac::device SP${group}_E SLOWP$group VSS VDD VDD pmos {*}$edge] \
            [cdac::device SP${group}_A NOR$group ENB$group SLOWP$group VDD pmos {*}$logic] \
            [cdac::device SP${group}_B GSS$group UP$group NOR$group VDD pmos {*}$logic]

        # The devices that turn a switch off grow with its gate, so that it
        # is off before the VCM gate opens at the reset.
        set off [count $sizes cdac_off_nf$group]
        lappend lines [parallel RP${group}_A GREF$group EN$group VDD VDD pmos {*}$logic $off] \
            [parallel RP${group}_B GREF$group UP$group VDD VDD pmos {*}$logic $off] \
            [parallel SN${group}_A GSS$group ENB$group VSS VSS nmos {*}$logic $off] \
            [parallel SN${group}_B GSS$group UP$group VSS VSS nmos {*}$logic $off]

        # The VREF switch sits in its own well on VREF, so that it has no
        # body effect and VDD carries none of the DAC's charge.
        lappend lines "* Switches $group"
        lappend lines [parallel REF$group $bottom GREF$group VREF VREF pmos {*}$vref [count $sizes cdac_vref_nf$group]] \
            [parallel GND$group $bottom GSS$group VSS VSS nmos {*}$vss [count $sizes cdac_vss_nf$group]] \
            [parallel CMN$group $bottom ENB$group VCM VSS nmos {*}$vcm [count $sizes cdac_vcm_nf$group]] \
            [parallel CMP$group $bottom ENX$group VCM VDD pmos {*}$vcm [count $sizes cdac_vcm_nf$group]]
    }

    lappend lines ".ends cdac_switches" "" \
        ".subckt cdac TOP $controls VREF VCM VDD VSS" \
        "xarray TOP $bottoms VCM VSS cdac_array" \
        "xswitches $bottoms $controls VREF VCM VDD VSS cdac_switches" \
        ".ends cdac"
    return $lines
}

# The units of every group, as fie::caparray draws them. VSS carries only
# the dummy ring, whose shorted units LVS leaves out.
proc cdac_netlist::array_lines {sizes} {
    set groups $::cdac::groups
    set side [length $sizes cu_side]
    set lines [list ".subckt cdac_array TOP [lmap group [lreverse $groups] {set _ B$group}] VCM VSS"]
    foreach group $groups {
        set weight [count $sizes cdac_g$group]
        lappend lines "* Group $group, $weight units"
        for {set unit 0} {$unit < $weight} {incr unit} {
            lappend lines "XC${group}_$unit TOP B$group cap_cmim w=${side}u l=${side}u"
        }
    }
    set terminal [count $sizes cdac_term]
    lappend lines "* Terminating units, bottom plates on VCM"
    for {set unit 0} {$unit < $terminal} {incr unit} {
        lappend lines "XCT_$unit TOP VCM cap_cmim w=${side}u l=${side}u"
    }
    lappend lines ".ends cdac_array"
    return $lines
}

proc cdac_netlist::write {sizes_file output} {
    set header "* Generated by netlist/cdac.tcl from the sizes table. Edit the script or the sizing, not this file."
    set sizes [table::read $sizes_file]
    table::write $output [join [concat [list $header] [array_lines $sizes] [list ""] [lines $sizes]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh netlist/cdac.tcl SIZES OUTPUT"
        exit 2
    }
    if {[catch {cdac_netlist::write {*}$argv} message]} {
        puts stderr "netlist/cdac.tcl: $message"
        exit 1
    }
}
