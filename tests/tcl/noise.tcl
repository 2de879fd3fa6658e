source tests/harness.tcl
source benches/noise.tcl

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Carving

proc netlist_with {replacements} {
    set channel [open tests/cases/noise_network.spice r]
    set text [read $channel]
    close $channel
    set folder [harness::temporary_folder]
    set channel [open $folder/netlist.spice w]
    puts -nonewline $channel [string map $replacements $text]
    close $channel
    return $folder/netlist.spice
}

# Four units on TOP, the dummy on VSS left out, and the switch with its
# gate on VSS, input and output named for the bench to fill in
harness::case network_read {
    noise::network tests/cases/noise_network.spice
} {units 4 unit_w 2.6u unit_l 2.6u switch {xswitch@top @input 0 @top 0 sg13_hv_nmos w=1.2e-05 l=6e-07 ng=12}}

harness::case network_continued_line {
    dict get [noise::network [netlist_with {"XC1_0 TOP B1 cap_cmim" "XC1_0 TOP B1\n+ cap_cmim"}]] units
} 4

harness::refuses network_units_of_two_sizes {
    noise::network [netlist_with {"XC0_0 TOP B0 cap_cmim w=2.6u l=2.6u" "XC0_0 TOP B0 cap_cmim w=3.0u l=3.0u"}]
} {noise: the units on TOP come in 2 sizes}

harness::refuses network_two_devices_on_output {
    noise::network [netlist_with {"XMinput VIN GATE BOTTOM VSS" "XMinput VIN GATE VOUT VSS"}]
} {noise: bootsw has 2 devices on its output VOUT, expected the switch alone}

harness::refuses network_switch_bulk {
    noise::network [netlist_with {"XMswitch VIN GATE VOUT VSS" "XMswitch VIN GATE VOUT VDD"}]
} {noise: the switch XMswitch has its bulk on VDD, not on VSS}

harness::refuses network_no_comparator {
    noise::network [netlist_with {".subckt comparator" ".subckt other"}]
} {noise: the netlist * has no subcircuit comparator}

harness::refuses network_missing {
    noise::network tests/cases/noise_absent.spice
} {noise: no netlist at tests/cases/noise_absent.spice}

# Schedule

expr {srand(7)}
set schedule [noise::schedule 150e-6 1.6485]
set count [expr {[llength $noise::offsets] * $noise::repeats}]

harness::case schedule_counts {
    set order [dict get $schedule order]
    set counts [dict create]
    foreach offset $order {
        dict incr counts $offset
    }
    list [llength $order] [lsort -unique [dict values $counts]] [lsort -real [dict keys $counts]]
} [list $count $noise::repeats [lsort -real $noise::offsets]]

harness::case schedule_shuffled {
    set order [dict get $schedule order]
    set runs 0
    for {set index 1} {$index < [llength $order]} {incr index} {
        if {[lindex $order $index] != [lindex $order [expr {$index - 1}]]} {
            incr runs
        }
    }
    expr {$runs > [llength $order] / 2 ? "shuffled" : "$runs changes of offset"}
} shuffled

harness::case schedule_same_seed {
    expr {srand(7)}
    expr {[dict get [noise::schedule 150e-6 1.6485] order] eq [dict get $schedule order]}
} 1

harness::case schedule_other_seed {
    expr {srand(8)}
    expr {[dict get [noise::schedule 150e-6 1.6485] order] ne [dict get $schedule order]}
} 1

harness::case schedule_stop {
    near [dict get $schedule stop] [noise::duration] 1e-12
} 1

harness::case schedule_times_ascending {
    lmap name {clock positive negative gate} {
        set times [lmap {time value} [dict get $schedule $name] {set time}]
        expr {$times eq [lsort -real $times]}
    }
} {1 1 1 1}

harness::case schedule_clock_high {
    set clock [dict get $schedule clock]
    list [near [expr {[lindex $clock 6] - [lindex $clock 2]}] $noise::evaluate 1e-9] \
        [near [expr {[lindex $clock 10] - [lindex $clock 2]}] $noise::cycle 1e-9] \
        [expr {[llength $clock] / 8}]
} [list 1 1 $count]

# Before every rise of CMPCLK the conductance is off, and the plates' levels
# stand at that decision's offset around the common level.
proc value_at {points time} {
    set value [lindex $points 1]
    foreach {corner level} $points {
        if {$corner > $time} {
            break
        }
        set value $level
    }
    return $value
}

harness::case schedule_levels_before_rise {
    set wrong {}
    set index 0
    foreach {rise - - - - - - -} [lrange [dict get $schedule clock] 2 end] offset [dict get $schedule order] {
        set before [expr {$rise - 5e-9}]
        set gate [value_at [dict get $schedule gate] $before]
        set difference [expr {[value_at [dict get $schedule positive] $before] - [value_at [dict get $schedule negative] $before]}]
        set common [expr {([value_at [dict get $schedule positive] $before] + [value_at [dict get $schedule negative] $before]) / 2}]
        if {$gate != 0 || abs($difference - $offset * 150e-6) > 1e-12 || abs($common - 1.6485) > 1e-12} {
            lappend wrong $index
        }
        incr index
    }
    set wrong
} {}

harness::case schedule_conductance_on_between {
    set gate [dict get $schedule gate]
    list [value_at $gate 50e-9] [value_at $gate 350e-9] [value_at $gate 390e-9]
} [list $noise::conductance $noise::conductance 0]

harness::refuses schedule_sigma_zero {
    noise::schedule 0 1.65
} {noise: the S-curve's sigma must be a number above zero, not 0}

harness::refuses schedule_sigma_garbled {
    noise::schedule 150uV 1.65
} {noise: the S-curve's sigma must be a number above zero, not 150uV}

# Windows and slices

harness::case windows_one_a_decision {
    set windows [noise::windows $schedule]
    set first [lindex $windows 0]
    list [llength $windows] [near [lindex $first 0] [expr {$noise::first_rise - 10e-9}] 1e-9] \
        [near [lindex $first 1] [expr {$noise::first_rise + $noise::evaluate + 13e-9}] 1e-9]
} [list $count 1 1]

set wave [dict create time {0 1 2 3 4 5} v(a) {10 11 12 13 14 15}]

harness::case slice_inside {
    noise::slice $wave 1.5 3.5
} {time {1 2 3 4} v(a) {11 12 13 14}}

harness::case slice_to_the_end {
    noise::slice $wave 3 9
} {time {3 4 5} v(a) {13 14 15}}

harness::refuses slice_past_the_end {
    noise::slice $wave 6 9
} {noise: the data holds no points from 6 s to 9 s}

harness::refuses slice_before_the_start {
    noise::slice $wave -3 -1
} {noise: the data holds no points from -3 s to -1 s}

harness::done
