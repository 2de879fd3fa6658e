source tests/harness.tcl
source benches/measure.tcl

proc data_file {text} {
    set path [file join [harness::temporary_folder] case.data]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

# Columns from wrdata

harness::case read_wrdata {
    set columns [measure::read_columns tests/cases/measure_wrdata.data]
    list [dict keys $columns] [rounded [dict get $columns time]] [rounded [dict get $columns v(outp)]]
} {{time v(cmpclk) v(outp)} {0 2e-11 4e-11 4e-11 6e-11} {4.37e-10 0.0012 0.825 0.83 3.29}}

harness::case read_named {
    dict keys [measure::read_columns tests/cases/measure_wrdata.data v(outp)]
} {time v(outp)}

harness::refuses read_absent_name {
    measure::read_columns tests/cases/measure_wrdata.data {v(outp) v(outn)}
} {measure::read_columns: tests/cases/measure_wrdata.data has no column v(outn), its header gives time v(cmpclk) v(outp)}

harness::case read_frequency {
    set columns [measure::read_columns [data_file " frequency       onoise_spectrum\n 1.0e+03  2.0e-08\n 1.0e+04  1.0e-08\n"]]
    dict get $columns onoise_spectrum
} {2e-8 1e-8}

harness::refuses read_missing {
    measure::read_columns tests/cases/absent.data
} {measure::read_columns: no data file at tests/cases/absent.data}

harness::refuses read_folder {
    measure::read_columns tests/cases
} {measure::read_columns: tests/cases is not a file}

harness::refuses read_empty {
    measure::read_columns [data_file ""]
} {measure::read_columns: *case.data is empty}

harness::refuses read_blank {
    measure::read_columns [data_file "\n  \n"]
} {*case.data is empty}

harness::refuses read_header_only {
    measure::read_columns [data_file " time  v(outp)\n"]
} {*case.data holds a header and no data}

harness::refuses read_one_row {
    measure::read_columns [data_file " time  v(outp)\n 0.0  1.0\n"]
} {*case.data holds one row of data, at least two are needed}

harness::case read_two_rows {
    dict get [measure::read_columns [data_file " time  v(outp)\n 0.0  1.0\n 1e-9  2.0\n"]] v(outp)
} {1.0 2.0}

harness::refuses read_numbers_header {
    measure::read_columns [data_file " 0.0  1.0\n 1e-9  2.0\n 2e-9  3.0\n"]
} {*case.data line 1 starts with "0.0", not time or frequency*}

harness::refuses read_complex {
    measure::read_columns [data_file " frequency  v(b)  v(b)\n 1e3  0.5  -0.1\n 1e4  0.4  -0.2\n"]
} {*case.data names v(b) twice in its header}

harness::refuses read_short_line {
    measure::read_columns [data_file " time  v(outp)\n 0.0  1.0\n 1e-9\n 2e-9  3.0\n"]
} {*case.data line 3 holds 1 fields where the header names 2}

harness::refuses read_long_line {
    measure::read_columns [data_file " time  v(outp)\n 0.0  1.0\n 1e-9  2.0\n 2e-9  3.0  4.0\n"]
} {*case.data line 4 holds 3 fields where the header names 2}

harness::refuses read_blank_inside {
    measure::read_columns [data_file " time  v(outp)\n 0.0  1.0\n\n 2e-9  3.0\n"]
} {*case.data line 3 holds 0 fields where the header names 2}

harness::refuses read_letters {
    measure::read_columns [data_file " time  v(outp)\n 0.0  1.0\n 1e-9  2.0V\n"]
} {*case.data line 3 holds a field that is not a number: 2.0V}

harness::refuses read_not_a_number {
    measure::read_columns [data_file " time  v(outp)\n 0.0  1.0\n 1e-9  nan\n"]
} {*case.data line 3 holds a field that is not a number: nan}

harness::refuses read_overflow {
    measure::read_columns [data_file " time  v(outp)\n 0.0  1.0\n 1e-9  1.0e+999\n"]
} {*case.data line 3 holds a field that is not a number: 1.0e+999}

harness::refuses read_hexadecimal {
    measure::read_columns [data_file " time  v(outp)\n 0.0  1.0\n 1e-9  0x10\n"]
} {*case.data line 3 holds a field that is not a number: 0x10}

harness::case read_leading_zero {
    dict get [measure::read_columns [data_file " time  v(outp)\n 0.0  1.0\n 1e-9  010\n"]] v(outp)
} {1.0 10.0}

harness::refuses read_time_falls {
    measure::read_columns [data_file " time  v(outp)\n 0.0  1.0\n 2e-9  2.0\n 1.9e-9  3.0\n"]
} {*case.data line 4: time falls from 2e-9 to 1.9e-9}

harness::case read_time_repeats {
    dict get [measure::read_columns [data_file " time  v(outp)\n 0.0  1.0\n 0.0  2.0\n"]] time
} {0.0 0.0}

# Interpolation

harness::case at_inside {
    format %.9g [measure::at {0 1e-9 2e-9} {0.0 1.0 3.0} 1.5e-9]
} 2

harness::case at_first {
    measure::at {0 1e-9 2e-9} {0.5 1.0 3.0} 0
} 0.5

harness::case at_last {
    measure::at {0 1e-9 2e-9} {0.5 1.0 3.0} 2e-9
} 3.0

harness::case at_step {
    measure::at {0 1 1 2} {0.0 0.0 1.0 1.0} 1
} 1.0

harness::case at_whole_numbers {
    measure::at {0 2} {0 1} 1
} 0.5

harness::refuses at_past_last {
    measure::at {0 1e-9 2e-9} {0.5 1.0 3.0} 2.000001e-9
} {measure::at: 2.000001e-9 lies outside the data, 0.0 to 2e-9}

harness::refuses at_before_first {
    measure::at {0 1e-9 2e-9} {0.5 1.0 3.0} -1e-15
} {measure::at: -1e-15 lies outside the data*}

harness::refuses at_unequal {
    measure::at {0 1 2} {0.5 1.0} 1
} {measure::at: xs holds 3 values and ys holds 2}

harness::refuses at_empty {
    measure::at {} {} 0
} {measure::at: xs and ys are empty}

harness::refuses at_garbled {
    measure::at {0 1 2} {0.5 1.0 high} 1
} {measure::at: ys item 2 is not a number: high}

harness::refuses at_falling_xs {
    measure::at {0 2 1} {0.5 1.0 3.0} 1
} {measure::at: xs falls at item 2, from 2.0 to 1.0}

# Crossings

set pulse_x {0 1 2 3 4 5}
set pulse_y {0 0 1 1 0 0}

harness::case crossing_rise {
    measure::crossing $pulse_x $pulse_y 0.5 rise 0 5
} 1.5

harness::case crossing_fall {
    measure::crossing $pulse_x $pulse_y 0.5 fall 0 5
} 3.5

harness::case crossing_fall_after_rise {
    measure::crossing $pulse_x $pulse_y 0.5 fall 1.5 3.5
} 3.5

harness::case crossing_window_excludes {
    measure::crossing $pulse_x $pulse_y 0.5 rise 2 5
} {}

harness::case crossing_window_short {
    measure::crossing $pulse_x $pulse_y 0.5 rise 0 1.4999
} {}

harness::case crossing_window_edge {
    measure::crossing $pulse_x $pulse_y 0.5 rise 1.5 1.5
} 1.5

harness::case crossing_window_inside_step {
    measure::crossing $pulse_x $pulse_y 0.5 rise 1.2 5
} 1.5

harness::case crossing_touched {
    list [measure::crossing $pulse_x $pulse_y 1 rise 0 5] [measure::crossing $pulse_x $pulse_y 0 fall 0 5]
} {{} {}}

harness::case crossing_rests_on_level {
    measure::crossing {0 1 2 3} {0.0 1.0 1.0 2.0} 1 rise 0 3
} 1.0

harness::case crossing_first_steep {
    measure::crossing {0 1 2 3} {0.0 2.0 0.0 1.0} 0.5 rise 0 3
} 0.25

harness::case crossing_first_shallow {
    measure::crossing {0 1 2 3} {0.0 1.0 0.0 2.0} 0.5 rise 0 3
} 0.5

harness::refuses crossing_sense {
    measure::crossing $pulse_x $pulse_y 0.5 up 0 5
} {measure::crossing: sense must be rise or fall, not "up"}

harness::refuses crossing_unequal {
    measure::crossing $pulse_x {0 0 1} 0.5 rise 0 5
} {measure::crossing: xs holds 6 values and ys holds 3}

harness::refuses crossing_past_data {
    measure::crossing $pulse_x $pulse_y 0.5 rise 0 5.001
} {measure::crossing: the window from 0.0 to 5.001 reaches outside the data, 0.0 to 5.0}

harness::refuses crossing_empty_window {
    measure::crossing $pulse_x $pulse_y 0.5 rise 3 2
} {measure::crossing: the window from 3.0 to 2.0 is empty}

harness::refuses crossing_garbled_level {
    measure::crossing $pulse_x $pulse_y 0.5V rise 0 5
} {measure::crossing: level is not a number: 0.5V}

# Extremes

harness::case extremes_peak_first {
    measure::extremes {0 1 2 3 4} {0.0 3.0 1.0 -2.0 0.0} 0 4
} {-2.0 3.0}

harness::case extremes_trough_first {
    measure::extremes {0 1 2 3 4} {0.0 -2.0 1.0 3.0 0.0} 0 4
} {-2.0 3.0}

harness::case extremes_window_ends {
    measure::extremes {0 10} {0.0 10.0} 2 3
} {2.0 3.0}

harness::case extremes_falling_ends {
    measure::extremes {0 10} {10.0 0.0} 2 3
} {7.0 8.0}

harness::case extremes_skips_outside {
    measure::extremes {0 1 2 3 4} {9.0 1.0 2.0 1.5 -9.0} 1 3
} {1.0 2.0}

harness::case extremes_point_window {
    measure::extremes {0 1 2} {0.0 1.0 4.0} 1.5 1.5
} {2.5 2.5}

harness::refuses extremes_empty_window {
    measure::extremes {0 1 2} {0.0 1.0 4.0} 1.5 1.4999
} {measure::extremes: the window from 1.5 to 1.4999 is empty}

harness::refuses extremes_past_data {
    measure::extremes {0 1 2} {0.0 1.0 4.0} 0 2.0001
} {measure::extremes: the window from 0.0 to 2.0001 reaches outside the data, 0.0 to 2.0}

harness::refuses extremes_before_data {
    measure::extremes {0 1 2} {0.0 1.0 4.0} -0.0001 1
} {measure::extremes: the window from -0.0001 to 1.0 reaches outside the data*}

harness::refuses extremes_garbled {
    measure::extremes {0 1 2} {0.0 {} 4.0} 0 2
} {measure::extremes: ys item 1 is not a number: }

# Greatest and least

harness::case greatest_later {
    measure::greatest {1 2 3}
} 3.0

harness::case greatest_earlier {
    measure::greatest {3 2 1}
} 3.0

harness::case least_later {
    measure::least {3 2 -1e-3}
} -0.001

harness::case least_earlier {
    measure::least {-1e-3 2 3}
} -0.001

harness::case greatest_single {
    list [measure::greatest 4.5] [measure::least 4.5]
} {4.5 4.5}

harness::refuses greatest_empty {
    measure::greatest {}
} {measure::greatest: the list is empty}

harness::refuses least_empty {
    measure::least {}
} {measure::least: the list is empty}

harness::refuses greatest_garbled {
    measure::greatest {1 2 x3}
} {measure::greatest: values item 2 is not a number: x3}

harness::refuses least_garbled {
    measure::least {1 Inf 3}
} {measure::least: values item 1 is not a number: Inf}

# Shares of decisions

harness::case shares_grouped {
    measure::shares {0.2 -0.1 0.2 0.0 -0.1 -0.0} {1 0 0 1 1 0}
} {{-0.1 2 1} {0.0 2 1} {0.2 2 1}}

harness::case shares_written_forms {
    measure::shares {1e-4 0.0001 -1e-4} {1 1 0}
} {{-0.0001 1 0} {0.0001 2 2}}

harness::case shares_single {
    measure::shares 0.5 0
} {{0.5 1 0}}

harness::refuses shares_unequal {
    measure::shares {0.1 0.2} {1}
} {measure::shares: offsets holds 2 values and decisions holds 1}

harness::refuses shares_empty {
    measure::shares {} {}
} {measure::shares: offsets and decisions are empty}

harness::refuses shares_decision {
    measure::shares {0.1 0.2} {1 true}
} {measure::shares: decisions item 1 is not 0 or 1: true}

harness::refuses shares_offset {
    measure::shares {0.1 0.2mV} {1 0}
} {measure::shares: offsets item 1 is not a number: 0.2mV}

# Probit fit

harness::case normal_tail_values {
    lmap {z cumulative} {-1 0.15865525393145705 2 0.9772498680518208 -3 0.0013498980316300946
            -8 6.220960574271785e-16 -20 2.7536241186062337e-89} {
        near [expr {exp([lindex [measure::normal_tail $z] 0])}] $cumulative 1e-12
    }
} {1 1 1 1 1}

proc gaussian {} {
    expr {sqrt(-2.0 * log(rand())) * cos(2.0 * acos(-1.0) * rand())}
}

# Decisions of a comparator with a Gaussian input noise, 7 offsets from -3
# to +3 steps of the given size
proc decisions {sigma centre step repeats} {
    expr {srand(1)}
    set offsets {}
    set decisions {}
    foreach k {-3 -2 -1 0 1 2 3} {
        set offset [expr {$k * $step}]
        for {set n 0} {$n < $repeats} {incr n} {
            lappend offsets $offset
            lappend decisions [expr {$offset - $centre + $sigma * [gaussian] > 0.0 ? 1 : 0}]
        }
    }
    return [list $offsets $decisions]
}

lassign [decisions 150e-6 20e-6 150e-6 40] few_offsets few_decisions
lassign [decisions 150e-6 20e-6 150e-6 1000] many_offsets many_decisions

harness::case probit_40 {
    set fit [measure::probit_fit $few_offsets $few_decisions]
    list [near [dict get $fit sigma] 150e-6 0.3] [expr {abs([dict get $fit centre] - 20e-6) < 0.5 * 150e-6}] [dict get $fit decisions]
} {1 1 280}

harness::case probit_1000 {
    set fit [measure::probit_fit $many_offsets $many_decisions]
    list [near [dict get $fit sigma] 150e-6 0.05] [expr {abs([dict get $fit centre] - 20e-6) < 0.05 * 150e-6}] [dict get $fit decisions]
} {1 1 7000}

# A fit within a factor 1.5 of twice or half the truth would pass a wrong
# sigma, so the 40-decision fit must stay clear of both.
harness::case probit_40_not_double {
    set sigma [dict get [measure::probit_fit $few_offsets $few_decisions] sigma]
    list [expr {$sigma > 300e-6 / 1.5 && $sigma < 300e-6 * 1.5}] [expr {$sigma > 75e-6 / 1.5 && $sigma < 75e-6 * 1.5}]
} {0 0}

harness::case probit_40_double_truth {
    lassign [decisions 300e-6 20e-6 300e-6 40] offsets decisions
    set sigma [dict get [measure::probit_fit $offsets $decisions] sigma]
    list [near $sigma 300e-6 0.3] [expr {$sigma > 150e-6 / 1.5 && $sigma < 150e-6 * 1.5}]
} {1 0}

harness::case probit_mirrored {
    set fit [measure::probit_fit $few_offsets $few_decisions]
    set negated [lmap offset $few_offsets {expr {-$offset}}]
    set inverted [lmap decision $few_decisions {expr {1 - $decision}}]
    set mirror [measure::probit_fit $negated $inverted]
    list [near [dict get $mirror centre] [expr {-[dict get $fit centre]}] 1e-6] [near [dict get $mirror sigma] [dict get $fit sigma] 1e-6]
} {1 1}

harness::refuses probit_negated_only {
    measure::probit_fit [lmap offset $few_offsets {expr {-$offset}}] $few_decisions
} {measure::probit_fit: the fitted transition does not rise with offset}

harness::case probit_three_offsets {
    set fit [measure::probit_fit {-1 -1 -1 -1 0 0 1 1 1 1} {0 0 0 1 0 1 0 1 1 1}]
    list [format %.6f [dict get $fit centre]] [format %.6f [dict get $fit sigma]]
} {0.000000 1.482602}

harness::refuses probit_two_offsets {
    measure::probit_fit {-1 -1 -1 1 1 1} {0 0 1 0 1 1}
} {measure::probit_fit: the decisions lie at 2 distinct offsets, at least 3 are needed}

harness::case probit_one_crossed {
    dict get [measure::probit_fit {-2 -1 0 1 2} {0 0 1 0 1}] decisions
} 5

harness::refuses probit_separable {
    measure::probit_fit {-2 -1 0 1 2} {0 0 0 1 1}
} {measure::probit_fit: the decisions are separable, every 0 lies at or below 0.0 and every 1 at or above 1.0, so sigma is not resolved}

harness::refuses probit_separable_at_one_offset {
    measure::probit_fit {-2 -1 0 0 1 2} {0 0 0 1 1 1}
} {measure::probit_fit: the decisions are separable*}

harness::refuses probit_reversed {
    measure::probit_fit {-2 -1 0 1 2} {1 1 0 0 0}
} {measure::probit_fit: the decisions fall with offset*}

harness::refuses probit_flat {
    measure::probit_fit {-1 -1 0 0 1 1} {0 1 0 1 0 1}
} {measure::probit_fit: the fitted sigma * is wider than the offsets tested, -1.0 to 1.0}

harness::refuses probit_falling {
    measure::probit_fit {-1 -1 -1 0 0 1 1 1} {1 1 0 0 1 0 0 1}
} {measure::probit_fit: the fitted transition does not rise with offset}

harness::refuses probit_centre_outside {
    measure::probit_fit {-1 0 1} {0 1 0}
} {measure::probit_fit: the fitted centre * lies outside the offsets tested, -1.0 to 1.0}

harness::refuses probit_wider_than_sweep {
    measure::probit_fit {-1 -1 -1 -1 -1 0 0 1 1 1 1 1} {0 0 0 1 1 0 1 0 0 1 1 1}
} {measure::probit_fit: the fitted sigma * is wider than the offsets tested, -1.0 to 1.0}

harness::refuses probit_all_ones {
    measure::probit_fit {-2 -1 0 1 2} {1 1 1 1 1}
} {measure::probit_fit: all 5 decisions are 1, so there is no transition}

harness::refuses probit_all_zeros {
    measure::probit_fit {-2 -1 0 1 2} {0 0 0 0 0}
} {measure::probit_fit: all 5 decisions are 0, so there is no transition}

harness::refuses probit_decision {
    measure::probit_fit {-2 -1 0 1 2} {0 0 0.5 1 1}
} {measure::probit_fit: decisions item 2 is not 0 or 1: 0.5}

harness::refuses probit_unequal {
    measure::probit_fit {-2 -1 0 1 2} {0 1 0 1}
} {measure::probit_fit: offsets holds 5 values and decisions holds 4}

harness::refuses probit_empty {
    measure::probit_fit {} {}
} {measure::probit_fit: offsets and decisions are empty}

harness::refuses probit_garbled {
    measure::probit_fit {-2 -1 zero 1 2} {0 1 0 1 1}
} {measure::probit_fit: offsets item 2 is not a number: zero}

harness::refuses probit_no_convergence {
    set measure::newton_limit 2
    try {
        measure::probit_fit $few_offsets $few_decisions
    } finally {
        set measure::newton_limit 50
    }
} {measure::probit_fit: the fit did not converge in 2 Newton steps}

# Spectra

proc white {variance count} {
    expr {srand(1)}
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {sqrt($variance) * [gaussian]}]
    }
    return $samples
}

proc sine {amplitude bin segment count} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$amplitude * sin(2.0 * $pi * $bin * $n / $segment + 0.3)}]
    }
    return $samples
}

proc power {spectrum} {
    set width [lindex $spectrum 0 0]
    set sum 0.0
    foreach bin $spectrum {
        set sum [expr {$sum + [lindex $bin 1]}]
    }
    expr {$sum * $width}
}

set noise [white 0.25 8192]
set noise_spectrum [measure::psd $noise 1e-9 64]

harness::case psd_bins {
    list [llength $noise_spectrum] [lindex $noise_spectrum 0 0] [lindex $noise_spectrum end 0]
} {32 15625000.0 500000000.0}

harness::case psd_white_bands {
    lmap {low high} {0 125e6 125e6 250e6 250e6 375e6 375e6 500e6} {
        near [measure::band_mean $noise_spectrum $low $high] [expr {2 * 0.25 * 1e-9}] 0.1
    }
} {1 1 1 1}

harness::case psd_white_parseval {
    set mean [expr {[tcl::mathop::+ {*}$noise] / [llength $noise]}]
    set variance [expr {[tcl::mathop::+ {*}[lmap value $noise {expr {($value - $mean) ** 2}}]] / [llength $noise]}]
    near [power $noise_spectrum] $variance 0.05
} 1

harness::case psd_sine {
    set spectrum [measure::psd [sine 0.8 8 64 1024] 1e-9 64]
    set peak [measure::greatest [lmap bin $spectrum {lindex $bin 1}]]
    set at_peak [lsearch -index 1 -inline -real $spectrum $peak]
    list [lindex $at_peak 0] [near [power $spectrum] [expr {0.8 ** 2 / 2}] 0.01]
} {125000000.0 1}

harness::case psd_one_segment {
    llength [measure::psd [sine 1.0 3 16 16] 1e-6 16]
} 8

harness::case psd_segment_two {
    measure::psd {1.0 -1.0 1.0 -1.0} 0.5 2
} {{1.0 0.5}}

harness::refuses psd_short {
    measure::psd [sine 1.0 3 16 15] 1e-6 16
} {measure::psd: 15 samples are fewer than one segment of 16}

harness::refuses psd_segment_not_power {
    measure::psd $noise 1e-9 48
} {measure::psd: segment must be a power of two of 2 or more, not 48}

harness::refuses psd_segment_one {
    measure::psd $noise 1e-9 1
} {measure::psd: segment must be a power of two of 2 or more, not 1}

harness::refuses psd_garbled {
    measure::psd {0.1 0.2 -0.1 0.3x} 1e-9 4
} {measure::psd: samples item 3 is not a number: 0.3x}

harness::refuses psd_step {
    measure::psd {0.1 0.2 -0.1 0.3} 0 4
} {measure::psd: step must be above zero, not 0.0}

# Band means

set steps {{1 2.0} {2 4.0} {3 6.0} {4 8.0}}

harness::case band_mean_inside {
    measure::band_mean $steps 1 3
} 3.0

harness::case band_mean_edges {
    list [measure::band_mean $steps 4 5] [measure::band_mean $steps 3.5 4.0001]
} {8.0 8.0}

harness::refuses band_mean_high_excluded {
    measure::band_mean $steps 3.5 4
} {measure::band_mean: no bin lies in the band from 3.5 to 4.0 Hz}

harness::refuses band_mean_between_bins {
    measure::band_mean $steps 1.5 2
} {measure::band_mean: no bin lies in the band from 1.5 to 2.0 Hz}

harness::refuses band_mean_empty {
    measure::band_mean {} 1 2
} {measure::band_mean: the spectrum is empty or not a list}

harness::refuses band_mean_garbled {
    measure::band_mean {{1 2.0} {2} {3 6.0}} 1 4
} {measure::band_mean: spectrum item 1 is not a pair of numbers: 2}

# Log-log interpolation

set grid {1 10 100}
set square {1 100 10000}

harness::case loglog_inside {
    format %.9g [measure::loglog $grid $square [expr {sqrt(10.0)}]]
} 10

harness::case loglog_ends {
    list [measure::loglog $grid $square 1] [format %.9g [measure::loglog $grid $square 100]]
} {1.0 10000}

harness::case loglog_falling {
    format %.9g [measure::loglog {1e3 1e5} {1e-7 1e-9} 1e4]
} 1e-08

harness::refuses loglog_past_last {
    measure::loglog $grid $square 100.0001
} {measure::loglog: 100.0001 lies outside the data, 1.0 to 100.0}

harness::refuses loglog_before_first {
    measure::loglog $grid $square 0.9999
} {measure::loglog: 0.9999 lies outside the data, 1.0 to 100.0}

harness::refuses loglog_zero_value {
    measure::loglog $grid {1 0 10000} 5
} {measure::loglog: ys item 1 is not above zero: 0.0}

harness::refuses loglog_negative_x {
    measure::loglog {-1 10 100} $square 5
} {measure::loglog: xs item 0 is not above zero: -1.0}

harness::refuses loglog_zero_x {
    measure::loglog $grid $square 0
} {measure::loglog: x is not above zero: 0.0}

harness::refuses loglog_garbled {
    measure::loglog $grid {1 100 lots} 5
} {measure::loglog: ys item 2 is not a number: lots}

harness::refuses loglog_unequal {
    measure::loglog $grid {1 100} 5
} {measure::loglog: xs holds 3 values and ys holds 2}

# A bench's post-processing on the wrdata file

harness::case wrdata_clock_edge {
    set columns [measure::read_columns tests/cases/measure_wrdata.data]
    set time [dict get $columns time]
    set edge [measure::crossing $time [dict get $columns v(cmpclk)] 1.65 rise 0 6e-11]
    list [format %.6g $edge] [format %.6g [measure::at $time [dict get $columns v(outp)] $edge]]
} {4e-11 0.83}

# Script entry

harness::case run_script_elsewhere {
    set ran 0
    measure::run_script tests/cases/other_script.tcl {set ran 1}
    set ran
} 0

harness::done
