source tests/harness.tcl
source sizing/table.tcl
source sizing/spice.tcl
source sizing/sizes.tcl
source sizing/cdac.tcl
source sizing/comparator.tcl

proc near {value expected {tolerance 1e-3}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# Noise

harness::case noise_hand {
    # 4kT gamma / ((gm/Id) C swing) = 1.9133e-8 V2 and 2kT / (C gain^2) =
    # 1.1389e-9 V2 with gain 12, together 142.38 uV
    near [comparator::noise 4.1e-21 0.7 20 50e-15 0.6] 142.3806e-6
} ok

harness::case noise_falls_with_capacitance {
    expr {[comparator::noise 4.1e-21 0.7 20 100e-15 0.6] < [comparator::noise 4.1e-21 0.7 20 50e-15 0.6]}
} 1

harness::case noise_capacitance_inverse {
    near [comparator::noise_capacitance 4.1e-21 0.7 20 0.6 142.3806e-6] 50e-15
} ok

harness::refuses noise_garbled {
    comparator::noise 4.1e-21 0.7 twenty 50e-15 0.6
} {comparator: gm/Id = "twenty" is not a number}

harness::refuses noise_negative_capacitance {
    comparator::noise 4.1e-21 0.7 20 -50e-15 0.6
} {*capacitance = -50e-15, it must be greater than zero}

harness::refuses noise_missing {
    comparator::noise 4.1e-21 0.7 20 50e-15 {}
} {comparator: swing = "" is not a number}

harness::case noise_with_flicker_hand {
    # 1.9133e-8 + 1.1389e-9 + 1e-8 V2
    near [comparator::noise 4.1e-21 0.7 20 50e-15 0.6 1e-8] 173.9886e-6
} ok

harness::refuses noise_negative_flicker {
    comparator::noise 4.1e-21 0.7 20 50e-15 0.6 -1e-8
} {comparator: flicker = -1e-8, a noise variance can't be negative}

harness::case noise_capacitance_with_flicker_inverse {
    set capacitance [comparator::noise_capacitance 4.1e-21 0.7 20 0.6 150e-6 1e-8]
    near [comparator::noise 4.1e-21 0.7 20 $capacitance 0.6 1e-8] 150e-6
} ok

harness::refuses noise_capacitance_flicker_at_target {
    comparator::noise_capacitance 4.1e-21 0.7 20 0.6 150e-6 2.25e-8
} {comparator: the pair's flicker noise of 0.00015 V alone reaches the noise target of 150e-6 V}

# Flicker

# The window's integral from u = 1e-3 is ln(1000) - 0.91509 = 5.99266, from
# two million points of a trapezoid rule in ln u up to u = 1e5.
harness::case flicker_variance_hand {
    near [comparator::flicker_variance 1e-10 100e-9 10e3] [expr {2 * 1e-10 * 5.99266}]
} ok

harness::case flicker_variance_grows_to_low_frequencies {
    expr {[comparator::flicker_variance 1e-10 100e-9 1e3] > [comparator::flicker_variance 1e-10 100e-9 10e3]}
} 1

harness::case flicker_variance_zero_coefficient {
    comparator::flicker_variance 0 100e-9 10e3
} 0.0

harness::refuses flicker_variance_negative {
    comparator::flicker_variance -1e-10 100e-9 10e3
} {comparator: flicker coefficient = -1e-10, it can't be negative}

harness::refuses flicker_variance_past_window {
    comparator::flicker_variance 1e-10 100e-9 2e10
} {comparator: the lowest frequency 2e10 Hz lies past the integration window*}

harness::refuses flicker_variance_garbled {
    comparator::flicker_variance 1e-10 100ns 10e3
} {comparator: integration time = "100ns" is not a number}

# Half of 150 uV is a variance of 5.625e-9 V2. Just within it fits, and
# just past it does not, whichever corner comes first.
harness::case flicker_fits_within_share {
    comparator::flicker_fits {tt {flicker_variance 4e-9} ss {flicker_variance 5.61e-9}} 0.5 150e-6
} 1

harness::case flicker_fits_past_share_last {
    comparator::flicker_fits {tt {flicker_variance 4e-9} ss {flicker_variance 5.64e-9}} 0.5 150e-6
} 0

harness::case flicker_fits_past_share_first {
    comparator::flicker_fits {ss {flicker_variance 5.64e-9} tt {flicker_variance 4e-9}} 0.5 150e-6
} 0

harness::refuses flicker_fits_missing {
    comparator::flicker_fits {tt {flicker_variance 4e-9} ss {noise 1e-4}} 0.5 150e-6
} {comparator: the ss figures have no flicker_variance}

harness::refuses flicker_fits_empty {
    comparator::flicker_fits {} 0.5 150e-6
} {comparator: no corners to hold the flicker noise to}

# Decision time

harness::case integration_time_hand {
    # C VDD / I = 60 fF x 3.3 V / 0.5 uA
    near [comparator::integration_time 60e-15 3.3 0.5e-6] 396e-9
} ok

harness::case latch_time_hand {
    # 0.2 ns x ln(3.3 V / 3.3 mV)
    near [comparator::latch_time 0.2e-9 3.3 3.3e-3] 1.38155e-9
} ok

harness::case latch_time_settled {
    comparator::latch_time 0.2e-9 3.3 3.4
} 0.0

harness::case decision_time_hand {
    # 60 fF x 0.6 V / 0.5 uA = 72 ns, then 0.2 ns x ln(3.3 V / (12 x 1.465 mV))
    near [comparator::decision_time 60e-15 0.6 1e-6 0.2e-9 3.3 20 1.465e-3] 73.047e-9
} ok

harness::case decision_time_slower_with_less_tail {
    expr {[comparator::decision_time 60e-15 0.6 0.5e-6 0.2e-9 3.3 20 1.465e-3] > [comparator::decision_time 60e-15 0.6 1e-6 0.2e-9 3.3 20 1.465e-3]}
} 1

harness::case tail_current_inverse {
    near [comparator::tail_current 60e-15 0.6 0.2e-9 3.3 20 1.465e-3 73.047e-9] 1e-6
} ok

harness::refuses tail_current_latch_too_slow {
    comparator::tail_current 60e-15 0.6 1e-6 3.3 20 1.465e-3 5e-6
} {comparator: the latch alone takes longer than the decision target*}

# Tail mirror, headroom and current

harness::case tail_ratio_rounds_up {
    comparator::tail_ratio 0.507e-6 0.1e-6
} 6

harness::case tail_ratio_exact {
    comparator::tail_ratio 0.6e-6 0.1e-6
} 6

harness::case headroom_hand {
    near [comparator::headroom 1.65 0.8 0.002 0.14] 0.708
} ok

harness::case average_current_hand {
    # 85 nA + 1.2 M decisions/s x (2 x 62 fF x 3.3 V + 0.26 pC)
    near [comparator::average_current 85e-9 62e-15 3.3 0.26e-12 12 100e3] 0.88804e-6
} ok

harness::refuses average_current_negative_logic {
    comparator::average_current 85e-9 62e-15 3.3 -0.26e-12 12 100e3
} {*a charge per decision can't be negative}

# MIM

# 1.5 fF/um2 x 5.95^2 um2 + 4 x 5.95 um x 40 aF/um = 54.05575 fF
harness::case mim_side_hand {
    near [comparator::mim_side 54.05575e-15 {area 1.5e-15 perimeter 4e-17}] 5.95
} ok

harness::case mim_side_inverse {
    set model [cdac::corner_model ss]
    near [comparator::mim_side [cdac::unit_capacitance $model 7.3] $model] 7.3
} ok

harness::refuses mim_side_garbled {
    comparator::mim_side 54e-15 {area 1.5fF perimeter 4e-17}
} {comparator: area = "1.5fF" is not a number}

# Worst corner

harness::case worst_first_order {
    comparator::worst {tt {noise 1e-4} ss {noise 2e-4}} noise
} {ss 2e-4}

harness::case worst_second_order {
    comparator::worst {ss {noise 2e-4} tt {noise 1e-4}} noise
} {ss 2e-4}

harness::case worst_negative_values {
    comparator::worst {tt {lost -0.7} ss {lost -0.9}} lost
} {tt -0.7}

harness::refuses worst_missing_key {
    comparator::worst {tt {noise 1e-4} ss {decision 1e-7}} noise
} {comparator: the ss figures have no noise}

harness::refuses worst_garbled {
    comparator::worst {tt {noise 1e-4} ss {noise 2e-4V}} noise
} {comparator: noise at ss = "2e-4V" is not a number}

harness::refuses worst_empty {
    comparator::worst {} noise
} {comparator: no corners to pick the worst noise from}

# Limits

harness::case within_limit {
    comparator::within noise 249e-6 250e-6 V ss
} 249e-6

harness::refuses past_noise_limit {
    comparator::within noise 251e-6 250e-6 V ss
} {comparator: noise of 0.000251 V at ss is over the limit of 0.00025 V}

harness::refuses past_decision_limit {
    comparator::within "decision time" 301e-9 300e-9 s ss
} {comparator: decision time of 3.01e-07 s at ss is over the limit*}

harness::refuses past_kickback_limit {
    comparator::within kickback 0.26 0.25 LSB ff
} {comparator: kickback of 0.26 LSB at ff is over the limit*}

harness::refuses past_headroom {
    comparator::within "missing headroom" 0.01 0 V ss
} {comparator: missing headroom of 0.01 V at ss is over the limit of 0 V}

# Characterisation results

set frequencies {frequency 10e6 flicker_frequency 100e3 fingers 2}

harness::case derive_gamma_and_mim {
    # Drain noise of gamma 0.7 at gm 10 uS through 10 kohm parallel to
    # 10 MOhm at 27 C, white at both frequencies, and the kit's MIM at ss
    set figures [comparator::derive ss $frequencies {
        gm 1e-5 gds 1e-7 ids 5e-7 vgs 0.8 saturation 0.1 switch 0.002 threshold 0.64
        drain_noise 3.402951e-9 drain_noise_low 3.402951e-9 node 3e-15
        latch_tau 2e-10 logic 2.6e-13 stage_delay 1e-7}]
    list [near [dict get $figures gamma] [expr {0.7 * 300.15 / 398.15}]] [near [dict get $figures mim area] 1.65e-15] \
        [near [dict get $figures mim perimeter] 4e-17] [near [dict get $figures gm_id] 20] \
        [dict get $figures flicker]
} {ok ok ok ok 0.0}

# The same white noise and a drain current flicker of K = 1e-20 A2, which
# is 1e-10 V2 at the input through gm = 10 uS. The load is 9.990 kohm.
harness::case derive_flicker {
    set load [expr {1.0 / (1.0 / 10e3 + 1e-7)}]
    set white [expr {pow(3.402951e-9 / $load, 2)}]
    set high [expr {$load * sqrt($white + 1e-20 / 10e6)}]
    set low [expr {$load * sqrt($white + 1e-20 / 100e3)}]
    set figures [comparator::derive ss $frequencies [list \
        gm 1e-5 gds 1e-7 ids 5e-7 vgs 0.8 saturation 0.1 switch 0.002 threshold 0.64 \
        drain_noise $high drain_noise_low $low node 3e-15 \
        latch_tau 2e-10 logic 2.6e-13 stage_delay 1e-7]]
    list [near [dict get $figures flicker] 1e-10] [near [dict get $figures gamma] [expr {0.7 * 300.15 / 398.15}]]
} {ok ok}

harness::refuses derive_flicker_upside_down {
    comparator::derive ss $frequencies {
        gm 1e-5 gds 1e-7 ids 5e-7 vgs 0.8 saturation 0.1 switch 0.002 threshold 0.64
        drain_noise 3.5e-9 drain_noise_low 3.4e-9 node 3e-15
        latch_tau 2e-10 logic 2.6e-13 stage_delay 1e-7}
} {comparator: the pair's drain noise at ss is lower at 100e3 Hz than at 10e6 Hz}

harness::refuses derive_garbled {
    comparator::derive tt $frequencies {
        gm nan gds 1e-7 ids 5e-7 vgs 0.8 saturation 0.1 switch 0.002 threshold 0.64
        drain_noise 3.4e-9 drain_noise_low 3.4e-9 node 3e-15
        latch_tau 2e-10 logic 2.6e-13 stage_delay 1e-7}
} {comparator: gm at tt = "nan" is not a number}

harness::refuses derive_missing {
    comparator::derive tt $frequencies {
        gm 1e-5 gds 1e-7 ids 5e-7 vgs 0.8 saturation 0.1 switch 0.002 threshold 0.64
        drain_noise 3.4e-9 drain_noise_low 3.4e-9 node 3e-15
        logic 2.6e-13 stage_delay 1e-7}
} {comparator: the tt characterisation gave no latch_tau}

harness::refuses derive_missing_low_noise {
    comparator::derive tt $frequencies {
        gm 1e-5 gds 1e-7 ids 5e-7 vgs 0.8 saturation 0.1 switch 0.002 threshold 0.64
        drain_noise 3.4e-9 node 3e-15
        latch_tau 2e-10 logic 2.6e-13 stage_delay 1e-7}
} {comparator: the tt characterisation gave no drain_noise_low}

harness::refuses characterise_unknown_corner {
    comparator::characterise nokit {vdd 3.3 fingers 1}
} {spice: unknown corner "nokit", the specification has tt, ss, ff}

# Run without the DAC's unit

sizing::reset [list vdd 3.3 vref 3.3 vcm 1.65 vin_high 3.15 lsb [expr {6.0 / 2048}] \
    fs 100e3 t_cycle 600e-9 decisions 12]

harness::refuses run_without_unit {
    comparator::run
} {sizing::value: no size cu_side yet}

# Schematic against the table

proc tail_fingers {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set count 0
    foreach line $lines {
        if {[regexp {^xtail} $line]} {
            if {![regexp {^xtail[0-9]+ TAILM IBIAS VSS VSS sg13_hv_nmos } $line]} {
                error "$file: a tail finger off the mirror: $line"
            }
            incr count
        }
    }
    return $count
}

harness::case tail_fingers_short {
    tail_fingers tests/cases/comparator_tail_short.spice
} 5

harness::refuses tail_fingers_stray {
    tail_fingers tests/cases/comparator_tail_stray.spice
} {*a tail finger off the mirror: xtail2 TAILM CLK VSS VSS*}

harness::refuses tail_fingers_missing {
    tail_fingers tests/cases/comparator_absent.spice
} {couldn't open*}

harness::case schematic_tail_ratio {
    set sizes [table::read sizing/sar_front.sizes]
    expr {[tail_fingers netlist/comparator.spice] == [table::get $sizes cmp_tail_ratio]}
} 1

# The tail fault patches cmp_tail_ratio in the table, and the schematic
# must follow it.
harness::case schematic_follows_tail_ratio {
    set folder [harness::temporary_folder]
    set channel [open sizing/sar_front.sizes r]
    set text [read $channel]
    close $channel
    regsub -line {^(\.param cmp_tail_ratio\s*=\s*)\S+} $text {\12} text
    set channel [open $folder/tail.sizes w]
    puts -nonewline $channel $text
    close $channel
    exec tclsh netlist/render.tcl $folder/tail.sizes netlist/comparator.spice.in $folder/comparator.spice
    tail_fingers $folder/comparator.spice
} 2

harness::case schematic_rendered {
    set folder [harness::temporary_folder]
    exec tclsh netlist/render.tcl sizing/sar_front.sizes netlist/comparator.spice.in $folder/comparator.spice
    set channel [open $folder/comparator.spice r]
    set fresh [read $channel]
    close $channel
    set channel [open netlist/comparator.spice r]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed}
} 1

harness::done
