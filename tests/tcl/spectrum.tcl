source tests/harness.tcl
source sizing/table.tcl
source benches/spectrum.tcl

set limit [dict get [table::limits signoff/sar_front.limits.toml] thd max]
set all {2 3 4 5 6 7 8 9}

# Synthetic records

# Held differential samples of a 3 V tone at bin with harmonics at the
# given levels in dBc, each at its own phase, over a small offset.
proc held {count bin levels} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2.0 * $pi * $bin * $n / $count + 0.4}]
        set value [expr {0.02 + 3.0 * sin($phase)}]
        foreach {harmonic level} $levels {
            set value [expr {$value + 3.0 * 10 ** ($level / 20.0) * sin($harmonic * $phase + 0.3 * $harmonic)}]
        }
        lappend samples $value
    }
    return $samples
}

# Lines of the given amplitudes at any bins, for records whose tone is
# elsewhere.
proc lines {count amplitudes} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.02
        foreach {bin amplitude} $amplitudes {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + 1.0)}]
        }
        lappend samples $value
    }
    return $samples
}

# A level within 0.01 dB of the one expected reads as that one.
proc dbc {value expected} {
    if {abs($value - $expected) <= 0.01} {
        return $expected
    }
    return $value
}

proc total {levels} {
    set sum 0.0
    foreach {harmonic level} $levels {
        set sum [expr {$sum + 10 ** ($level / 10.0)}]
    }
    return [expr {10.0 * log10($sum)}]
}

# Levels, 32 samples at bin 15 and 64 at bin 31

set levels {2 -74 3 -70 4 -86 5 -76 6 -92 7 -81 8 -97 9 -79}

foreach {count bin} {32 15 64 31} {
    harness::case third_at_minus_70_$count {
        set figures [spectrum::thd [held $count $bin {3 -70}] $bin $all]
        list [dbc [dict get $figures thd_dbc] -70] [dbc [dict get $figures harmonics 3] -70] \
            [format %.6f [dict get $figures fundamental]]
    } {-70 -70 3.000000}

    harness::case every_harmonic_$count {
        set figures [spectrum::thd [held $count $bin $levels] $bin $all]
        list [dbc [dict get $figures thd_dbc] [total $levels]] \
            [dict map {harmonic level} [dict get $figures harmonics] {dbc $level [dict get $levels $harmonic]}]
    } [list [total $levels] $levels]

    harness::case pure_tone_$count {
        expr {[dict get [spectrum::thd [held $count $bin {}] $bin $all] thd_dbc] < -200}
    } 1
}

harness::case bins_32 {
    dict get [spectrum::thd [held 32 15 {}] 15 $all] bins
} {2 2 3 13 4 4 5 11 6 6 7 9 8 8 9 7}

harness::case bins_64 {
    dict get [spectrum::thd [held 64 31 {}] 31 $all] bins
} {2 2 3 29 4 4 5 27 6 6 7 25 8 8 9 23}

harness::case offset_left_out {
    set samples [lmap value [held 32 15 {3 -70}] {expr {$value + 1.65}}]
    dbc [dict get [spectrum::thd $samples 15 $all] thd_dbc] -70
} -70

# Past the row's limit

harness::case just_inside_limit {
    set fifth [expr {10.0 * log10(10 ** (($limit - 0.1) / 10.0) - 1e-7)}]
    set thd [dict get [spectrum::thd [held 64 31 [list 3 -70 5 $fifth]] 31 $all] thd_dbc]
    list [dbc $thd [expr {$limit - 0.1}]] [expr {$thd <= $limit}]
} [list [expr {$limit - 0.1}] 1]

harness::case just_past_limit {
    set fifth [expr {10.0 * log10(10 ** (($limit + 0.1) / 10.0) - 1e-7)}]
    set thd [dict get [spectrum::thd [held 64 31 [list 3 -70 5 $fifth]] 31 $all] thd_dbc]
    list [dbc $thd [expr {$limit + 0.1}]] [expr {$thd <= $limit}]
} [list [expr {$limit + 0.1}] 0]

# Tone in the wrong bin

proc reading {figures} {
    list [format %.4f [dict get $figures thd_dbc]] [dict get $figures largest_bin]
}

harness::case tone_below_named_bin {
    set figures [spectrum::thd [lines 32 {3 3.0 15 0.01}] 15 $all]
    list [expr {[dict get $figures thd_dbc] > $limit}] [dict get $figures largest_bin]
} {1 3}

harness::case tone_above_named_bin {
    set figures [spectrum::thd [lines 32 {15 3.0 13 0.01}] 13 $all]
    list [expr {[dict get $figures thd_dbc] > $limit}] [dict get $figures largest_bin]
} {1 15}

harness::case tone_on_nyquist {
    set figures [spectrum::thd [lines 32 {16 3.0 15 0.01}] 15 $all]
    list [expr {[dict get $figures thd_dbc] > $limit}] [dict get $figures largest_bin]
} {1 16}

harness::case tone_on_harmonic_bin {
    set figures [spectrum::thd [lines 32 {13 3.0 15 0.01}] 15 $all]
    list [expr {[dict get $figures thd_dbc] > $limit}] [dict get $figures largest_bin]
} {1 13}

harness::case larger_line_first {
    reading [spectrum::thd [lines 32 {15 1.0 3 1.5 10 1.2}] 15 $all]
} [list [format %.4f [expr {20.0 * log10(1.5)}]] 3]

harness::case larger_line_last {
    reading [spectrum::thd [lines 32 {15 1.0 3 1.2 10 1.5}] 15 $all]
} [list [format %.4f [expr {20.0 * log10(1.5)}]] 10]

harness::case line_just_under_tone {
    set figures [spectrum::thd [lines 32 {15 1.0 3 0.999}] 15 $all]
    list [format %.6f [dict get $figures fundamental]] [expr {[dict get $figures thd_dbc] < -200}] \
        [format %.4f [dict get $figures largest_dbc]]
} [list 1.000000 1 [format %.4f [expr {20.0 * log10(0.999)}]]]

harness::case line_just_over_tone {
    reading [spectrum::thd [lines 32 {15 1.0 3 1.001}] 15 $all]
} [list [format %.4f [expr {20.0 * log10(1.001)}]] 3]

harness::case line_equal_to_tone {
    reading [spectrum::thd [lines 32 {15 1.0 3 1.0}] 15 $all]
} {0.0000 3}

harness::refuses flat_record {
    spectrum::thd [lrepeat 32 1.65] 15 $all
} {spectrum::thd: bin 15 holds no power}

# Short records

harness::refuses too_few_for_eight_harmonics {
    spectrum::thd [held 18 7 {}] 7 $all
} {spectrum::thd: 18 samples are too few to keep the tone and 8 harmonics apart, which takes 19 or more}

harness::case nineteen_samples {
    dbc [dict get [spectrum::thd [held 19 9 {3 -70}] 9 $all] thd_dbc] -70
} -70

harness::refuses empty_record {
    spectrum::thd {} 15 $all
} {spectrum::thd: 0 samples are too few*}

# Garbled input

harness::refuses sample_text {
    spectrum::thd [lreplace [held 32 15 {}] 5 5 x] 15 $all
} {spectrum::thd: sample 5 is not a number: x}

harness::refuses sample_with_unit {
    spectrum::thd [lreplace [held 32 15 {}] 0 0 0.35V] 15 $all
} {spectrum::thd: sample 0 is not a number: 0.35V}

harness::refuses sample_pair {
    spectrum::thd [lreplace [held 32 15 {}] 31 31 {0.1 0.2}] 15 $all
} {spectrum::thd: sample 31 is not a number: 0.1 0.2}

harness::refuses sample_not_finite {
    spectrum::thd [lreplace [held 32 15 {}] 3 3 Inf] 15 $all
} {spectrum::thd: sample 3 is not a number: Inf}

harness::refuses sample_overflow {
    spectrum::thd [lreplace [held 32 15 {}] 3 3 1e999] 15 $all
} {spectrum::thd: sample 3 is not a number: 1e999}

harness::refuses samples_not_a_list {
    spectrum::thd "\{0.1 0.2" 15 $all
} {spectrum::thd: the samples are not a list}

harness::refuses bin_garbled {
    spectrum::thd [held 32 15 {}] 15.0 $all
} {spectrum::thd: bin is not a whole number: 15.0}

harness::refuses harmonic_garbled {
    spectrum::thd [held 32 15 {}] 15 {2 3rd}
} {spectrum::thd: harmonic 3rd is not a whole number of 2 or more}

harness::refuses harmonic_one {
    spectrum::thd [held 32 15 {}] 15 {1 2 3}
} {spectrum::thd: harmonic 1 is not a whole number of 2 or more}

harness::refuses no_harmonics {
    spectrum::thd [held 32 15 {}] 15 {}
} {spectrum::thd: no harmonics are given}

# Bin range, 1 to 15 for 32 samples and 1 to 9 for 19

harness::case bin_at_top {
    dict get [spectrum::thd [held 32 15 {}] 15 {2 3}] bins
} {2 2 3 13}

harness::refuses bin_past_top {
    spectrum::thd [held 32 15 {}] 16 {2 3}
} {spectrum::thd: bin 16 lies outside 1 to 15 for 32 samples}

harness::refuses bin_zero {
    spectrum::thd [held 32 15 {}] 0 {2 3}
} {spectrum::thd: bin 0 lies outside 1 to 15 for 32 samples}

harness::refuses bin_past_top_odd {
    spectrum::thd [held 19 9 {}] 10 {2 3}
} {spectrum::thd: bin 10 lies outside 1 to 9 for 19 samples}

# Folded harmonics

harness::refuses folds_onto_dc {
    spectrum::thd [held 64 16 {}] 16 {4}
} {spectrum::thd: harmonic 4 of bin 16 in 64 samples folds onto DC}

harness::refuses folds_onto_nyquist {
    spectrum::thd [held 64 16 {}] 16 {2}
} {spectrum::thd: harmonic 2 of bin 16 in 64 samples folds onto Nyquist, bin 32}

harness::refuses folds_onto_tone {
    spectrum::thd [held 32 8 {}] 8 {3}
} {spectrum::thd: harmonic 3 of bin 8 in 32 samples folds onto bin 8, which the tone takes}

harness::refuses folds_onto_earlier_harmonic {
    spectrum::thd [held 64 12 {}] 12 {2 3 7 9}
} {spectrum::thd: harmonic 9 of bin 12 in 64 samples folds onto bin 20, which harmonic 7 takes}

harness::refuses folds_onto_later_harmonic {
    spectrum::thd [held 64 12 {}] 12 {2 3 9 7}
} {spectrum::thd: harmonic 7 of bin 12 in 64 samples folds onto bin 20, which harmonic 9 takes}

harness::refuses harmonic_twice {
    spectrum::thd [held 32 15 {}] 15 {2 3 3}
} {spectrum::thd: harmonic 3 of bin 15 in 32 samples folds onto bin 13, which harmonic 3 takes}

harness::done
