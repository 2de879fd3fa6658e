source tests/harness.tcl
source sizing/table.tcl
source sizing/spice.tcl
source sizing/sizes.tcl
source sizing/cdac.tcl
source sizing/bootstrap.tcl

proc rounded {value {digits 6}} {
    return [format %.${digits}g $value]
}

# Gate drive

harness::case gate_drive_hand {
    rounded [bootstrap::gate_drive 0.8 3.3 1.0]
} 2.44

harness::case gate_drive_ratio {
    rounded [bootstrap::ratio 300e-15 100e-15]
} 0.75

harness::case gate_drive_ideal {
    rounded [bootstrap::gate_drive 1.0 3.3 3.15]
} 3.3

harness::refuses gate_drive_ratio_past_one {
    bootstrap::gate_drive 1.000001 3.3 1.0
} {*k = 1.000001 lies outside 0 to 1}

harness::refuses gate_drive_garbled {
    bootstrap::gate_drive 0.8 3.3V 1.0
} {*vdd = "3.3V" is not a number}

# A node of 100 fF to ground and a 300 fF plate give k = 0.75, so at 1.0 V
# the drive is 0.75 * 3.3 - 0.25 * 1.0.
proc linear_plate {cpar} {
    set vins {0.15 1.0 3.15}
    set ladders {}
    set charges {}
    foreach vin $vins {
        set ladder {}
        set charge {}
        for {set j 0} {$j <= 10} {incr j} {
            set v [expr {1.0 + 0.5 * $j}]
            lappend ladder $v
            lappend charge [expr {$cpar * $v}]
        }
        lappend ladders $ladder
        lappend charges $charge
    }
    return [dict create vin $vins ladder $ladders charge $charges]
}

harness::case gate_drive_from_plate_charge {
    lassign [lindex [bootstrap::drive_table [linear_plate 100e-15] 300e-15 3.3] 1] vin cpar k vgs
    list [rounded $cpar] [rounded $k] [rounded $vgs]
} {1e-13 0.75 2.225}

# Ron

proc small_device {} {
    return [dict create vin {0 2} vgs {0 1 2 3} \
        conductance {{0 1e-4 2e-4 3e-4} {0 0.5e-4 1e-4 1.5e-4}} vt {0.7 1.2} cox 2.5e-3]
}

# Half way between the rows at 2.5 V: (2.5e-4 + 1.25e-4) / 2 per finger.
harness::case ron_hand {
    rounded [bootstrap::ron [small_device] 1.0 2.5 4]
} 1333.33

harness::refuses ron_above_grid {
    bootstrap::ron [small_device] 1.0 3.5 4
} {*gate drive 3.5 V lies above the characterised grid}

harness::refuses ron_off {
    bootstrap::ron [small_device] 1.0 -1.0 4
} {*does not conduct at 1.0 V with -1.0 V of drive}

# With the bulk at VSS, VT rises with the input, and at equal drive Ron
# grows as 1 / (VGS - VT) in the linear region (the thesis's eq. 2.1).
harness::case ron_body_effect {
    set device [bootstrap::characterise_switch tt 3.3 1e-6 0.6e-6 {0.15 1.65 3.15} {2.9 3.0 3.1}]
    set measured [expr {[bootstrap::ron $device 3.15 3.0 1] / [bootstrap::ron $device 0.15 3.0 1]}]
    lassign [dict get $device vt] low - high
    set hand [expr {(3.0 - $low) / (3.0 - $high)}]
    list [expr {$measured > 1.15}] [expr {abs($measured / $hand - 1) < 0.05}]
} {1 1}

# Injected charge

harness::case injected_charge_hand {
    rounded [bootstrap::injected_charge 10e-6 0.6e-6 2.5e-3 2.0 0.8]
} 9e-15

harness::case injected_charge_at_threshold {
    rounded [bootstrap::injected_charge 10e-6 0.6e-6 2.5e-3 0.8 0.8]
} 0

harness::case injected_charge_just_above_threshold {
    rounded [bootstrap::injected_charge 10e-6 0.6e-6 2.5e-3 0.81 0.8]
} 7.5e-17

harness::refuses injected_charge_negative_width {
    bootstrap::injected_charge -10e-6 0.6e-6 2.5e-3 2.0 0.8
} {*w = -10e-6 must be above zero}

# Tracking error, 500 ohm into 8 pF at 31/64 of 100 kHz

harness::case tracking_error_hand {
    rounded [bootstrap::tracking_error [expr {2 * acos(-1) * 48437.5}] 500 8e-12] 5
} 0.0012174

harness::refuses tracking_error_garbled {
    bootstrap::tracking_error 3e5 500R 8e-12
} {*ron = "500R" is not a number}

# Bend, the largest distance from the line through the ends

harness::case bend_first_larger {
    rounded [bootstrap::bend {0 1 2 3} {0 1.7 2.4 3}]
} 0.7

harness::case bend_last_larger {
    rounded [bootstrap::bend {0 1 2 3} {0 1.4 2.7 3}]
} 0.7

harness::case bend_straight {
    rounded [bootstrap::bend {0 1 2 3} {1 3 5 7}]
} 0

# Worst corner, switch fingers and the least plate

harness::case worst_in_middle {
    bootstrap::worst {tt -80 ss -75 ff -90}
} {-75 ss}

harness::case worst_first {
    bootstrap::worst {tt -75 ss -80 ff -90}
} {-75 tt}

harness::refuses worst_garbled {
    bootstrap::worst {tt -75 ss nan-ish}
} {*ss = "nan-ish" is not a number}

harness::case switch_fingers_one_order {
    bootstrap::switch_fingers {tt 9 ss 12 ff 7} {tt 40 ss 30 ff 50}
} {12 30}

harness::case switch_fingers_other_order {
    bootstrap::switch_fingers {tt 12 ss 9 ff 7} {tt 30 ss 40 ff 50}
} {12 30}

harness::case switch_fingers_at_limit {
    bootstrap::switch_fingers {tt 30 ss 12} {tt 30 ss 40}
} {30 30}

harness::refuses switch_fingers_past_limit {
    bootstrap::switch_fingers {tt 31 ss 12} {tt 30 ss 40}
} {*needs 31 fingers at tt and the injected charge allows 30 at tt}

proc falling {side} {
    return [expr {-10.0 * $side / 1e-6}]
}

harness::case least_side_met_exactly {
    rounded [bootstrap::least_side 1 20 0.5e-6 -55 falling]
} 5.5e-06

harness::case least_side_just_past {
    rounded [bootstrap::least_side 1 20 0.5e-6 -55.0001 falling]
} 6e-06

harness::refuses least_side_none {
    bootstrap::least_side 1 20 0.5e-6 -101 falling
} {*no plate up to 10 um square meets -101 dBc}

# THD through the DFT: 64 samples of bin 31

proc tone {harmonics} {
    set samples {}
    for {set n 0} {$n < 64} {incr n} {
        set phase [expr {2.0 * acos(-1) * 31 * $n / 64}]
        set value [expr {sin($phase)}]
        foreach {harmonic level} $harmonics {
            set value [expr {$value + 10 ** ($level / 20.0) * sin($harmonic * $phase + 0.3)}]
        }
        lappend samples $value
    }
    return $samples
}

harness::case thd_third_at_minus_70 {
    format %.3f [bootstrap::thd [tone {3 -70}] 31 {2 3 4 5 6 7 8 9}]
} -70.000

# The second lands on bin 2 and the ninth, folded, on bin 23.
harness::case thd_second_and_ninth {
    format %.3f [bootstrap::thd [tone {2 -60 9 -66}] 31 {2 3 4 5 6 7 8 9}]
} [format %.3f [expr {10 * log10(1e-6 + 10 ** -6.6)}]]

harness::case thd_pure_tone {
    expr {[bootstrap::thd [tone {}] 31 {2 3 4 5 6 7 8 9}] < -200}
} 1

harness::refuses thd_bins_collide {
    bootstrap::thd [tone {}] 16 {2 3 4}
} {*harmonic 2 of bin 16 in 64 samples folds onto Nyquist, bin 32}

harness::refuses thd_too_few {
    bootstrap::thd {0 1 0 -1} 1 {2 3}
} {*4 samples are too few*}

harness::refuses thd_garbled_sample {
    bootstrap::thd [lreplace [tone {}] 5 5 x] 31 {2 3}
} {*sample 5 is not a number: x}

# Held-sample model

proc wave {} {
    return [dict create vcm 1.65 amplitude 1.5 frequency 48437.5 fs 100e3 t_track 2e-6 \
        phase 0.0 count 64 dropped 1]
}

proc constant {value vin} {
    return $value
}

proc even_tau {vin} {
    return [expr {10e-9 + 3e-9 * ($vin - 1.65) ** 2}]
}

proc odd_tau {vin} {
    return [expr {10e-9 + 3e-9 * ($vin - 1.65)}]
}

# With a fixed 10 ns pole the sample is the sine through the pole, at
# the fall of SAMPLE, 2 us into the conversion.
harness::case held_fixed_pole {
    set samples [bootstrap::held_samples [wave] {constant 10e-9} {constant 0.0} 8e-12]
    set omega [expr {2 * acos(-1) * 48437.5}]
    set t [expr {3 * 10e-6 + 2e-6}]
    set hand [expr {1.65 + 1.5 / sqrt(1 + ($omega * 10e-9) ** 2) * sin($omega * $t - atan($omega * 10e-9))}]
    expr {abs([lindex $samples 2] - $hand) < 1e-12}
} 1

harness::case held_injection_step {
    set clean [bootstrap::held_samples [wave] {constant 10e-9} {constant 0.0} 8e-12]
    set injected [bootstrap::held_samples [wave] {constant 10e-9} {constant 8e-15} 8e-12]
    rounded [expr {[lindex $clean 5] - [lindex $injected 5]}] 4
} 0.001

harness::case held_switch_off {
    rounded [lindex [bootstrap::held_samples [wave] {constant 1.0} {constant 0.0} 8e-12] 0] 5
} 1.65

# A pole that grows with the square of the input gives both sides the same
# third-harmonic lag, tau2·A^2·omega/4 of the differential tone, -65.79 dBc.
harness::case differential_even_tau {
    format %.2f [bootstrap::differential_thd [wave] even_tau {constant 0.0} 8e-12 31 {2 3 4 5 6 7 8 9}]
} -65.79

# A pole that is a straight line in the input distorts each side, but the
# two sides cancel.
harness::case differential_odd_tau_cancels {
    expr {[bootstrap::differential_thd [wave] odd_tau {constant 0.0} 8e-12 31 {2 3 4 5 6 7 8 9}] < -110}
} 1

# Kit capacitor model

harness::case mim_typical {
    lmap value [bootstrap::mim_capacitance tt] {rounded $value}
} {1.5e-15 4e-17}

harness::case mim_worst_case {
    rounded [lindex [bootstrap::mim_capacitance ss] 0]
} 1.65e-15

harness::case plate_capacitance_hand {
    rounded [bootstrap::plate_capacitance tt 10e-6]
} 1.516e-13

harness::refuses mim_unknown_corner {
    bootstrap::mim_capacitance sf
} {*unknown corner "sf"*}

proc with_kit {root body} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set status [catch {uplevel 1 $body} result]
    set ::env(PDK_ROOT) $saved
    if {$status} {
        error $result
    }
    return $result
}

harness::refuses mim_garbled_kit {
    with_kit tests/cases/bootstrap_kit_garbled {bootstrap::mim_capacitance ss}
} {cdac: cornerCAP.lib has no cap_carea in its section cap_wcs}

harness::refuses mim_missing_model_file {
    with_kit tests/cases/bootstrap_kit_garbled {bootstrap::mim_capacitance tt}
} {cdac: no kit model file at *capacitors_mod.lib}

# Charge meter of the plate deck

harness::case meter_within {
    rounded [bootstrap::check_meter 100.05e-15]
} 1.0005e-13

harness::refuses meter_past {
    bootstrap::check_meter 100.2e-15
} {*charge meter reads 100.2e-15 C*}

harness::refuses meter_garbled {
    bootstrap::check_meter 100fF
} {*reading = "100fF" is not a number}

# Inputs

harness::refuses design_missing_input {
    bootstrap::design [dict create vdd 3.3]
} {bootstrap::design: no input vin_low}

harness::refuses design_garbled_ct {
    bootstrap::design [dict create vdd 3.3 vin_low 0.15 vin_high 3.15 fs 100e3 t_track 2e-6 ct "8 pF" \
        limit -68 margin 12 length 0.6e-6 finger_width 1e-6 k_design 0.85 cb_grid 0.05e-6 \
        bin 31 count 64 harmonics {2 3} input_fingers 1 discharge_fingers 4 connect_fingers 1 charge_fingers 2]
} {*ct = "8 pF" is not a number}

# The driver's table, holding only the shared inputs and whatever a case
# adds
sizing::reset {vdd 3.3 vin_low 0.15 vin_high 3.15 fs 100e3 t_track 2e-6}

harness::refuses run_without_dac {
    bootstrap::run
} {sizing::value: no size cdac_ct yet}

harness::refuses run_garbled_dac {
    dict set sizing::values cdac_ct 8pF
    bootstrap::run
} {*cdac_ct = "8pF" is not a number}

harness::done
