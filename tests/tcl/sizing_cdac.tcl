source tests/harness.tcl
source sizing/table.tcl
source sizing/spice.tcl
source sizing/sizes.tcl
source sizing/cdac.tcl
source sizing/energy.tcl
source netlist/cdac.tcl

set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set lsb [expr {6.0 / 2048}]

# The driver's own named inputs, so that each part runs alone and its sizes
# can be looked at.
set sizing::limits [table::limits signoff/sar_front.limits.toml]

proc driver_inputs {} {
    sizing::reset
    set channel [open sizing/sar_front.tcl r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(sizing::input .*)$} $line -> command]} {
            eval $command
        }
    }
    close $channel
}

proc write_table {values file} {
    set channel [open $file w]
    puts $channel "* Sizes from the cdac part alone, written by tests/tcl/sizing_cdac.tcl"
    dict for {name value} $values {
        puts $channel [format ".param %s = %.6g" $name $value]
    }
    close $channel
}

proc array_steps {positive negative share} {
    set units 1088
    set unit 1e-14
    set parasitic [expr {$share / (1 - $share) * $units * $unit}]
    set total_positive [expr {([tcl::mathop::+ {*}$positive] + 1) * $unit + $parasitic}]
    set total_negative [expr {([tcl::mathop::+ {*}$negative] + 1) * $unit + $parasitic}]
    return [cdac::differential_steps 1.65 [lmap w $positive {expr {$w * $unit}}] \
        [lmap w $negative {expr {$w * $unit}}] $total_positive $total_negative]
}

proc array_linearity {positive negative share} {
    set steps [array_steps $positive $negative $share]
    return [cdac::linearity [cdac::intervals $steps $cdac::nominal -3.0 3.0] $cdac::nominal]
}

set short [lreplace $cdac::nominal 0 0 511]

# Kit MIM model

harness::case mim_model_typical {
    set model [cdac::mim_model $models tt]
    list [dict get $model area] [dict get $model perimeter] [dict get $model mismatch]
} {1.5e-15 4e-17 0.01}

harness::case mim_model_slow {
    dict get [cdac::mim_model $models ss] area
} 1.65e-15

harness::refuses mim_model_nokit {
    cdac::mim_model tests/cases/nokit tt
} {cdac: no kit model file at tests/cases/nokit/cornerCAP.lib}

harness::refuses mim_model_garbled_mismatch {
    cdac::mim_model tests/cases/cdac_models_garbled tt
} {*does not hold the expected cap_cmim mismatch model}

harness::refuses mim_model_letters {
    cdac::mim_model tests/cases/cdac_models_letters tt
} {*gives cap_carea in cap_typ as 1.5fF, not a number*}

# Equations at one point, each against its hand calculation

# 1.5 fF/um2 x 2.6 um x 2.6 um + 2 x 40 aF/um x (2.6 + 2.6) um
harness::case unit_capacitance {
    format %.5g [cdac::unit_capacitance [cdac::mim_model $models tt] 2.6]
} 1.0556e-14

harness::case sigma_unit {
    cdac::sigma_unit [cdac::mim_model $models tt] 2.0
} 0.005

# sqrt(1.380649e-23 x 398.15 / 10 pF)
harness::case ktc {
    format %.4g [cdac::ktc 10e-12 125]
} 2.345e-05

harness::refuses ktc_zero {
    cdac::ktc 0 125
} {cdac::ktc: capacitance 0 is not positive}

# 2^4.5 x 0.5%
harness::case thesis_sigma_dnl {
    format %.4g [cdac::thesis_sigma_dnl 10 0.005]
} 0.1131

# 1 kohm x 0.5 pF x ln(2 x 1.65 V x 0.5 / (LSB / 4)) = 0.5 ns x 7.720
harness::case settling_time {
    format %.4g [cdac::settling_time 1000 1e-12 2e-12 1.65 $lsb]
} 3.86e-09

# The limit is 10 ns / (7.720 x 0.5 pF) = 2591 ohm, so a finger of
# 7770 ohm needs 3 and one of 7775 ohm needs 4.
harness::case fingers_below {
    cdac::fingers 7770 1e-12 2e-12 1.65 $lsb 10e-9 1.0
} 3

harness::case fingers_above {
    cdac::fingers 7775 1e-12 2e-12 1.65 $lsb 10e-9 1.0
} 4

harness::case fingers_least_one {
    cdac::fingers 10 1e-15 2e-12 1.65 $lsb 10e-9 1.0
} 1

harness::refuses fingers_whole_plate {
    cdac::fingers 1000 2e-12 2e-12 1.65 $lsb 10e-9 1.0
} {cdac::fingers: needs 0 < group < total*}

# 1 kohm x 1 pF is 1 ns, so 2 ns needs 1 finger. 1 ns needs 1, and a
# tau a little under it needs 2.
harness::case parking_fingers_at_tau {
    cdac::parking_fingers 1000 1e-12 1e-9
} 1

harness::case parking_fingers_past_tau {
    cdac::parking_fingers 1000 1e-12 0.999e-9
} 2

harness::case parking_fingers_scale_with_group {
    list [cdac::parking_fingers 3000 512e-14 0.5e-9] [cdac::parking_fingers 3000 256e-14 0.5e-9]
} {31 16}

harness::refuses parking_fingers_no_tau {
    cdac::parking_fingers 1000 1e-12 0
} {cdac::parking_fingers: needs a positive*}

harness::case full_swing_length_at_rule {
    cdac::full_swing_length cdac_vss_l 0.6
} 0.6

harness::refuses full_swing_length_short {
    cdac::full_swing_length cdac_vss_l 0.59
} {cdac: cdac_vss_l = 0.59 um, an NMOS whose gate swings the full supply needs L of at least 0.6 um}

# Weight list

harness::case weights_good {
    cdac::weights {512 256 128 64 64 32 16 8 4 2 1}
} {512 256 128 64 64 32 16 8 4 2 1}

harness::refuses weights_zero {
    cdac::weights {512 256 128 64 64 32 16 8 4 2 0}
} {cdac: group weight "0" is not a whole number of units of at least 1}

harness::refuses weights_letter {
    cdac::weights {512 256 128 64 64 32 16 8 4 2 1x}
} {cdac: group weight "1x" is not a whole number of units of at least 1}

harness::refuses weights_short {
    cdac::weights {512 256 128 64 64 32 16 8 4 2}
} {cdac::weights: 10 group weights given, the arrays have 11 groups}

# Interval recursion on two groups, the 2 group 10% heavy. The first
# threshold is at 0, the second at -2.2 or +2.2 and the last at -1.2 or
# +1.2, outside the range at the ends.
harness::case intervals_two_groups {
    lmap value [cdac::intervals {2.2 1.0} {2 1} -2.9 2.9] {format %.3g $value}
} {-2.9 -2.2 -2.5 -2.2 -1.2 -1.5 -1.2 0 -0.5 0 1.2 0.5 1.2 2.2 1.5 2.2 2.9 2.5}

# Inner widths 1.0 1.2 1.2 1.0, average 1.1
harness::case linearity_two_groups {
    set result [cdac::linearity [cdac::intervals {2.2 1.0} {2 1} -2.9 2.9] {2 1}]
    list [format %.4f [dict get $result dnl]] [format %.4f [dict get $result inl]] [dict get $result first] [dict get $result last]
} {0.0909 0.0909 -2.5 2.5}

# Code density on hand-made intervals. The codes of the 2 and 1 groups run
# from -3.5 to 3.5, and -2.5 and 2.5 are cut by the range.
harness::case linearity_positive_worst {
    set result [cdac::linearity {-2.9 -2.0 -2.5 -2.0 -1.0 -1.5 -1.0 0.4 -0.5 0.4 1.2 0.5 1.2 2.0 1.5 2.0 2.9 2.5} {2 1}]
    list [format %.3f [dict get $result dnl]] [format %.3f [dict get $result inl]] [dict get $result clipped]
} {0.400 0.400 0}

harness::case linearity_negative_worst {
    set result [cdac::linearity {-2.9 -2.0 -2.5 -2.0 -1.0 -1.5 -1.0 -0.4 -0.5 -0.4 0.8 0.5 0.8 2.0 1.5 2.0 2.9 2.5} {2 1}]
    list [format %.3f [dict get $result dnl]] [format %.3f [dict get $result inl]] [dict get $result clipped]
} {-0.400 -0.400 0}

harness::case linearity_missing_code {
    set result [cdac::linearity {-2.9 -2.0 -2.5 -2.0 -1.0 -1.5 -1.0 0.5 -0.5 0.5 2.0 1.5 2.0 2.9 2.5} {2 1}]
    list [format %.3f [dict get $result dnl]] [lmap dnl [dict get $result dnls] {format %.1f $dnl}]
} {-1.000 {0.0 0.5 -1.0 0.5}}

harness::case linearity_code_twice {
    set result [cdac::linearity {-2.9 -2.0 -2.5 -2.0 -1.0 -1.5 -1.0 0.0 -0.5 0.0 0.5 0.5 0.5 0.8 1.5 0.8 1.3 0.5 1.3 2.0 1.5 2.0 2.9 2.5} {2 1}]
    lmap dnl [dict get $result dnls] {expr {abs($dnl) < 1e-9}}
} {1 1 1 1}

harness::case linearity_clipped_low {
    dict get [cdac::linearity {-2.9 -2.5 -3.5 -2.5 -1.5 -2.5 -1.5 -0.5 -1.5 -0.5 0.5 -0.5 0.5 1.5 0.5 1.5 2.5 1.5 2.5 2.9 2.5} {2 1}] clipped
} 1

harness::case linearity_clipped_high {
    dict get [cdac::linearity {-2.9 -2.5 -2.5 -2.5 -1.5 -1.5 -1.5 -0.5 -0.5 -0.5 0.5 0.5 0.5 1.5 1.5 1.5 2.5 2.5 2.5 2.9 3.5} {2 1}] clipped
} 1

harness::refuses linearity_too_few_codes {
    cdac::linearity {-0.5 0.0 -0.5 0.0 0.5 0.5} {2 1}
} {cdac::linearity: the input range holds fewer than two whole codes}

harness::case worst_positive_first {
    cdac::worst 0.5 -0.3
} 0.5

harness::case worst_negative_second {
    cdac::worst 0.3 -0.5
} -0.5

# The full arrays

harness::case nominal_arrays_linear {
    set result [array_linearity $cdac::nominal $cdac::nominal 0.03]
    list [expr {abs([dict get $result dnl]) < 1e-9}] [expr {abs([dict get $result inl]) < 1e-9}] [dict get $result clipped]
} {1 1 0}

# One unit short in both arrays makes the 512 step a unit short, so the two
# codes beside it get no input.
harness::case one_unit_short_both_arrays {
    set result [array_linearity $short $short 0.03]
    list [format %.3f [dict get $result dnl]] [format %.3f [dict get $result middle]] [cdac::passes $result]
} {-1.000 -1.000 0}

# In one array only the step is half a unit short.
harness::case one_unit_short_one_array {
    set result [array_linearity $short $cdac::nominal 0.03]
    list [format %.2f [dict get $result dnl]] [cdac::passes $result]
} {-0.50 1}

# The end code starts where all eleven moves add up, 1087 units, which
# stays above 3.0 V while the parasitic is under 9.007% of Ct.
harness::case parasitic_below_clipping {
    dict get [array_linearity $cdac::nominal $cdac::nominal 0.0899] clipped
} 0

harness::case parasitic_past_clipping {
    dict get [array_linearity $cdac::nominal $cdac::nominal 0.0902] clipped
} 1

harness::case parasitic_twelve_percent {
    set result [array_linearity $cdac::nominal $cdac::nominal 0.12]
    list [dict get $result clipped] [cdac::passes $result] [format %.2f [expr {[lindex [array_steps $cdac::nominal $cdac::nominal 0.12] end] * 1087}]]
} {1 0 2.90}

# Monte Carlo

# A group of 64 units spreads by sigma_u / sqrt(64)
harness::case monte_carlo_group_spread {
    expr {srand(7)}
    set values {}
    for {set i 0} {$i < 4000} {incr i} {
        lappend values [lindex [cdac::side $cdac::nominal 1 1.0 0.01 0.0 0.0 [cdac::normals 12]] 0 3]
    }
    lassign [cdac::deviation $values] mean deviation
    list [format %.1f $mean] [expr {abs($deviation / 64 / (0.01 / 8) - 1) < 0.05}]
} {64.0 1}

harness::case monte_carlo_small_unit_stops {
    set design [dict create model [cdac::mim_model $models tt] weights $cdac::nominal terminal 1 share 0.03 feed 0.4e-15 swing 1.65 range 3.0]
    set result [cdac::yield $design 2.0 1000 1 0.99]
    list [dict get $result complete] [expr {[dict get $result samples] < 100}] [dict get $result failures]
} {0 1 11}

harness::case monte_carlo_short_array_fails {
    set design [dict create model [cdac::mim_model $models tt] weights $short terminal 1 share 0.03 feed 0.0 swing 1.65 range 3.0]
    set result [cdac::yield $design 3.0 100 1 0.99]
    list [dict get $result complete] [dict get $result samples] [dict get $result failures]
} {0 2 2}

proc fake_yield {passing side samples seed target} {
    set complete [expr {[lsearch -exact $passing $side] >= 0}]
    return [dict create side $side complete $complete failures [expr {$complete ? 0 : 11}] samples $samples]
}

harness::case pick_second {
    dict get [lindex [cdac::pick {2.0 2.1 2.2} {fake_yield {2.1 2.2}} 1000 1 0.99] 0] side
} 2.1

harness::case pick_third {
    dict get [lindex [cdac::pick {2.0 2.1 2.2} {fake_yield {2.2}} 1000 1 0.99] 0] side
} 2.2

harness::case pick_smallest_of_unsorted {
    dict get [lindex [cdac::pick {2.2 2.1 2.0} {fake_yield {2.0 2.2}} 1000 1 0.99] 0] side
} 2.0

harness::refuses pick_none {
    cdac::pick {2.0 2.1} {fake_yield {}} 1000 1 0.99
} {cdac: no unit side on the grid reaches a yield of 0.99*2.00 um 11 of 1000, 2.10 um 11 of 1000}

harness::case agree_larger_model {
    format %.2f [cdac::agree 0.124 0.1 1.25]
} 1.24

harness::case agree_larger_thesis {
    format %.2f [cdac::agree 0.1 0.124 1.25]
} 1.24

harness::refuses agree_model_past {
    cdac::agree 0.126 0.1 1.25
} {*is 1.26 times the thesis' 0.1 LSB, more than 1.25}

harness::refuses agree_thesis_past {
    cdac::agree 0.1 0.126 1.25
} {*is 1.26 times the thesis' 0.126 LSB, more than 1.25}

harness::refuses agree_zero {
    cdac::agree 0 0.1 1.25
} {*can't be compared}

harness::case deviation {
    lmap value [cdac::deviation {1 2 3 4}] {format %.4f $value}
} {2.5000 1.2910}

harness::refuses deviation_one_value {
    cdac::deviation {1}
} {cdac::deviation: needs two values or more, got 1}

# The whole part

driver_inputs
harness::case cdac_run {
    cdac::run
    set side [sizing::value cu_side]
    set unit [sizing::value cu_c]
    list [expr {$side >= 2.0 && $side <= 4.0}] \
        [expr {[sizing::value cdac_yield] >= 0.99}] \
        [expr {abs($unit / [cdac::unit_capacitance [cdac::mim_model $models tt] $side] - 1) < 1e-6}] \
        [expr {abs([sizing::value cdac_ct] / (1088 * $unit / 0.97) - 1) < 1e-6}] \
        [expr {[sizing::value cdac_dnl_mid_sigma] / [sizing::value cdac_dnl_sigma_thesis] < 1.25}] \
        [expr {[sizing::value cdac_vref_nf10] >= 1 && [sizing::value cdac_vcm_nf0] >= 1}] \
        [expr {[sizing::value cdac_vss_nf10] > [sizing::value cdac_vss_nf9] && [sizing::value cdac_vref_nf9] > [sizing::value cdac_vref_nf8]}]
} {1 1 1 1 1 1 1}
set cdac_sizes $sizing::values

# The next smaller side on the grid misses the yield
harness::case cdac_smaller_side_misses {
    set design [dict create model [cdac::mim_model $models tt] weights $cdac::nominal terminal 1 share 0.03 feed 0.4e-15 swing 1.65 range 3.0]
    dict get [cdac::yield $design [expr {[dict get $cdac_sizes cu_side] - 0.1}] 1000 1 0.99] complete
} 0

# Netlist

set folder [harness::temporary_folder]
set table [file join $folder cdac.sizes]
write_table $cdac_sizes $table

proc netlist_lines {table} {
    set sizes [table::read $table]
    return [concat [cdac_netlist::array_lines $sizes] [cdac_netlist::lines $sizes]]
}

harness::case netlist_units {
    set lines [netlist_lines $table]
    list [llength [lsearch -all -regexp $lines {^XC\S+ TOP \S+ cap_cmim }]] \
        [llength [lsearch -all -regexp $lines {^XC10_\d+ TOP B10 cap_cmim }]] \
        [llength [lsearch -all -regexp $lines {^XC0_\d+ TOP B0 cap_cmim }]] \
        [llength [lsearch -all -regexp $lines {^XCT_\d+ TOP VCM cap_cmim }]]
} {1088 512 1 1}

harness::case netlist_ports {
    lsearch -all -inline [netlist_lines $table] {.subckt *}
} {{.subckt cdac_array TOP B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 VCM VSS} {.subckt cdac_switches B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 VREF VCM VDD VSS} {.subckt cdac TOP EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 VREF VCM VDD VSS}}

# Parked switches grow with the group, and the two always-on devices that
# starve the turn-on edges carry the edge length
harness::case netlist_parked_fingers {
    set lines [netlist_lines $table]
    list [lsearch -inline -regexp $lines {^XGND10 B10 GSS10 VSS }] [lsearch -inline -regexp $lines {^XREF10 B10 GREF10 VREF }]
} [list "XGND10 B10 GSS10 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=[dict get $cdac_sizes cdac_vss_nf10]" \
    "XREF10 B10 GREF10 VREF VREF sg13_hv_pmos w=2u l=0.5u ng=1 m=[dict get $cdac_sizes cdac_vref_nf10]"]

harness::case netlist_edge_devices {
    set length [dict get $cdac_sizes cdac_edge_l]
    llength [lsearch -all -regexp [netlist_lines $table] "^X(RN\\d+_E SLOWN\\d+ VDD VSS|SP\\d+_E SLOWP\\d+ VSS VDD) .* l=${length}u "]
} 22

# m= stands only on the kit's devices, whose model takes it as the
# multiplier, never on a subcircuit of our own
harness::case netlist_multiplier_on_kit_devices_only {
    set lines [lsearch -all -inline -regexp [netlist_lines $table] {\sm=}]
    list [expr {[llength $lines] > 0}] [llength [lsearch -all -inline -not -regexp $lines { sg13_hv_[np]mos .* m=\d+$}]]
} {1 0}

harness::case netlist_nmos_length {
    set short 0
    foreach line [lsearch -all -inline [netlist_lines $table] {* sg13_hv_nmos *}] {
        regexp {l=([0-9.]+)u} $line -> length
        if {$length < 0.6} {
            incr short
        }
    }
    set short
} 0

harness::case netlist_written {
    set output [file join $folder cdac.spice]
    exec tclsh netlist/cdac.tcl $table $output
    set channel [open $output r]
    set first [gets $channel]
    close $channel
    set first
} {* Generated by netlist/cdac.tcl from the sizes table. Edit the script or the sizing, not this file.}

# The dropped-unit fault edits the table, which reaches the array but not
# the decoder's nominal weights.
harness::case netlist_fault_reaches_array {
    set faulty [file join $folder fault.sizes]
    write_table [dict replace $cdac_sizes cdac_g10 511] $faulty
    list [llength [lsearch -all -regexp [netlist_lines $faulty] {^XC10_\d+ TOP B10 }]] [lindex $cdac::nominal 0]
} {511 512}

harness::refuses netlist_missing_side {
    set missing [file join $folder missing.sizes]
    write_table [dict remove $cdac_sizes cu_side] $missing
    netlist_lines $missing
} {table::get: the sizes table has no cu_side}

harness::refuses netlist_zero_weight {
    set zero [file join $folder zero.sizes]
    write_table [dict replace $cdac_sizes cdac_g0 0] $zero
    netlist_lines $zero
} {cdac_g0 = 0 is not a whole number of at least 1}

harness::refuses netlist_fraction_fingers {
    set fraction [file join $folder fraction.sizes]
    write_table [dict replace $cdac_sizes cdac_vss_nf10 1.5] $fraction
    netlist_lines $fraction
} {cdac_vss_nf10 = 1.5 is not a whole number of at least 1}

harness::refuses netlist_letters {
    set letters [file join $folder letters.sizes]
    set channel [open $letters w]
    puts $channel ".param cu_side = 2.6u"
    close $channel
    netlist_lines $letters
} {*gives cu_side a value that is not a number: 2.6u}

harness::case netlist_command_refuses {
    list [catch {exec tclsh netlist/cdac.tcl tests/cases/absent.sizes [file join $folder none.spice]} message] \
        [string match {*netlist/cdac.tcl: table::read: no sizes table at tests/cases/absent.sizes*} $message]
} {1 1}

# ngspice: the 512 group to VREF, the 1 group to VSS, both back to VCM, at
# ss and 125 C
proc step_deck {table netlist} {
    set channel [open tests/cases/cdac_step.spice r]
    set lines [split [read $channel] \n]
    close $channel
    set lines [lmap line $lines {string map [list {$ROOT/sizing/sar_front.sizes} [file normalize $table]] $line}]
    return [join [concat [list [lindex $lines 0] [spice::models ss] \
        ".include [file normalize $netlist]"] [lrange $lines 1 end]] \n]
}

set step_figures {}
harness::case step_runs {
    set step_figures [spice::run cdac_step [step_deck $table [file join $folder cdac.spice]] \
        {step_512_mv step_1_uv reset_mv settle_512_ns settle_1_ns settle_reset_ns vref_pc vdd_pc}]
    llength [dict keys $step_figures settle_*]
} 3

# The expected steps, from the slow MIM and the bench's typical parasitic
set slow_unit [cdac::unit_capacitance [cdac::mim_model $models ss] [dict get $cdac_sizes cu_side]]
set slow_total [expr {1088 * $slow_unit + [dict get $cdac_sizes cdac_cpar]}]

harness::case step_512_size {
    set expected [expr {1.65 * 512 * $slow_unit / $slow_total * 1e3}]
    expr {abs([dict get $step_figures step_512_mv] / $expected - 1) < 0.002}
} 1

# ngspice reads the 1 group's step of 1.47 mV about 1.4% large, some
# 20 uV of lost top-plate charge, so it gets 3%.
harness::case step_1_size {
    set expected [expr {-1.65 * $slow_unit / $slow_total * 1e6}]
    expr {abs([dict get $step_figures step_1_uv] / $expected - 1) < 0.03}
} 1

# The top plate comes back to within a tenth of a unit step. ngspice loses
# about 50 uV of the floating top plate's charge over the sequence.
harness::case step_reset_returns {
    set sum [expr {[dict get $step_figures step_512_mv] + [dict get $step_figures step_1_uv] / 1e3 + [dict get $step_figures reset_mv]}]
    expr {abs($sum) < 0.15}
} 1

harness::case step_512_settles {
    expr {[dict get $step_figures settle_512_ns] > 0 && [dict get $step_figures settle_512_ns] < [dict get $cdac_sizes t_dac] * 1e9}
} 1

harness::case step_1_settles {
    expr {[dict get $step_figures settle_1_ns] > 0 && [dict get $step_figures settle_1_ns] < [dict get $cdac_sizes t_dac] * 1e9}
} 1

harness::case step_reset_settles {
    expr {[dict get $step_figures settle_reset_ns] > 0 && [dict get $step_figures settle_reset_ns] < [dict get $cdac_sizes t_dac] * 1e9}
} 1

# The energy model's VREF charge for the same three moves. The model leaves
# out the bottom plate's junctions to the VREF switches' well, which VREF
# charges by 1.65 V once a cycle. The 51 fingers of the 512 group add about
# 4% that way, so the check allows 6%.
harness::case step_vref_charge {
    set capacitors {}
    foreach weight {512 256 128 64 64 32 16 8 4 2 1 1} {
        lappend capacitors [expr {$weight * $slow_unit}]
    }
    set resting [lrepeat 12 1.65]
    set charges [dict create vref 0.0 vcm 0.0 vss 0.0]
    set state [list 1.65 $resting]
    set state [energy::move $state [lreplace $resting 0 0 3.3] $capacitors $slow_total 3.3 1.65 charges]
    set state [energy::move $state [lreplace [lreplace $resting 0 0 3.3] 10 10 0.0] $capacitors $slow_total 3.3 1.65 charges]
    set state [energy::move $state $resting $capacitors $slow_total 3.3 1.65 charges]
    expr {abs([dict get $step_figures vref_pc] / ([dict get $charges vref] * 1e12) - 1) < 0.06}
} 1

# The decode's gate-charge estimate leaves out junctions and the crowbar
# current of the 1 ns edges, so it may run low, but not by half.
harness::case step_vdd_charge {
    set fingers [dict create]
    foreach {name prefix} {vss cdac_vss vref cdac_vref vcm_n cdac_vcm vcm_p cdac_vcm logic_n cdac_logic logic_p cdac_logic} {
        dict set fingers $name [list [dict get $cdac_sizes ${prefix}_w] [dict get $cdac_sizes ${prefix}_l]]
    }
    set figures [cdac::characterise tt [dict get $cdac_sizes cu_side] 3.3 1.65 $fingers]
    set logic [expr {[dict get $figures qg_logic_n] + [dict get $figures qg_logic_p]}]
    set estimate 0.0
    foreach group {10 0} gate {vref vss} {
        set vcm [dict get $cdac_sizes cdac_vcm_nf$group]
        set count [dict get $cdac_sizes cdac_${gate}_nf$group]
        set estimate [expr {$estimate + $vcm * ([dict get $figures qg_vcm_n] + [dict get $figures qg_vcm_p]) \
            + 2 * $logic + $count * [dict get $figures qg_$gate]}]
    }
    set ratio [expr {[dict get $step_figures vdd_pc] / ($estimate * 1e12)}]
    expr {$ratio > 0.5 && $ratio < 2.0}
} 1

# Energy

# One moving group and one terminating unit of 1 pF: the lower side's group
# goes to VREF and its top plate rises by 0.825 V, so VREF gives
# 1 pF x (1.65 - 0.825) V.
harness::case energy_one_group {
    format %.4g [dict get [lindex [energy::conversions {0.0} {1e-12 1e-12} 1 0.0 3.3 1.65] 0] vref]
} 8.25e-13

# With 1 pF of parasitic the top plate rises by 0.55 V only
harness::case energy_one_group_parasitic {
    format %.4g [dict get [lindex [energy::conversions {0.0} {1e-12 1e-12} 1 1e-12 3.3 1.65] 0] vref]
} 1.1e-12

# Groups of 2 pF and 1 pF and a 1 pF terminating unit, 0.5 V in: the N
# side's 2 pF goes to VREF, 2 pF x 0.825 V, then the P side's 1 pF goes to
# VREF, 1 pF x 1.2375 V, and lifts the N side's 2 pF on VREF by 0.4125 V.
harness::case energy_two_groups {
    format %.5g [dict get [lindex [energy::conversions {0.5} {2e-12 1e-12 1e-12} 2 0.0 3.3 1.65] 0] vref]
} 3.7125e-12

harness::case energy_same_both_signs {
    set up [dict get [lindex [energy::conversions {0.5} {2e-12 1e-12 1e-12} 2 0.0 3.3 1.65] 0] vref]
    set down [dict get [lindex [energy::conversions {-0.5} {2e-12 1e-12 1e-12} 2 0.0 3.3 1.65] 0] vref]
    expr {abs($up - $down) < 1e-18}
} 1

harness::case energy_vcm_cancels {
    set capacitors [lmap weight {512 256 128 64 64 32 16 8 4 2 1 1} {expr {$weight * 1e-14}}]
    set largest 0.0
    foreach result [energy::conversions [energy::sine 3.0 16] $capacitors 11 3e-13 3.3 1.65] {
        set largest [expr {max($largest, abs([dict get $result vcm]), [dict get $result delivered])}]
    }
    expr {$largest < 1e-20}
} 1

harness::refuses energy_unknown_level {
    energy::source 1.0 3.3 1.65
} {energy::source: no source at 1.0 V}

# The current budget with stand-ins for the other parts

proc energy_with {comparator bootstrap} {
    set sizing::values $::cdac_sizes
    if {$comparator ne ""} {
        sizing::size cmp_i_avg $comparator A "stand-in"
    }
    if {$bootstrap ne ""} {
        sizing::size bs_i_avg $bootstrap A "stand-in"
    }
    energy::run
    return $sizing::values
}

harness::case energy_run_sums {
    set values [energy_with 2e-6 0.1e-6]
    set sum [expr {[dict get $values i_dac] + [dict get $values i_dac_drive] + 2.1e-6}]
    list [expr {abs([dict get $values i_total] / $sum - 1) < 1e-9}] \
        [expr {[dict get $values i_dac] > 0.5e-6 && [dict get $values i_dac] < 2e-6}]
} {1 1}

set own [dict get [energy_with 0.0 0.0] i_total]

harness::case energy_just_under_limit {
    format %.2f [expr {[dict get [energy_with [expr {14.99e-6 - $own}] 0.0] i_total] * 1e6}]
} 14.99

harness::refuses energy_just_over_limit {
    energy_with [expr {15.01e-6 - $own}] 0.0
} {energy: the front end draws 15.01 uA, over the supply_current row of 15 uA}

harness::refuses energy_no_comparator {
    energy_with "" 0.1e-6
} {energy: the comparator part gives no cmp_i_avg*}

harness::refuses energy_no_bootstrap {
    energy_with 2e-6 ""
} {energy: the bootstrap part gives no bs_i_avg*}

harness::done
