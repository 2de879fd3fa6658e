source tests/harness.tcl
source benches/kickback.tcl
source benches/noise.tcl

set sizes [table::read sizing/sar_front.sizes]
set lsb [table::get $sizes lsb]
set vdd 3.3

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc rounded {figures} {
    lsort -stride 2 [dict map {name value} $figures {format %.6g $value}]
}

# Synthetic waveforms

# Value of a piecewise-linear list of time and value corners, held flat
# before the first corner and after the last.
proc level {corners time} {
    lassign $corners previous_time previous_value
    if {$time <= $previous_time} {
        return $previous_value
    }
    foreach {corner value} $corners {
        if {$time <= $corner} {
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($corner - $previous_time)}]
        }
        set previous_time $corner
        set previous_value $value
    }
    return $previous_value
}

proc clock_corners {pulses} {
    global vdd
    set corners {0 0.0}
    foreach pulse $pulses {
        lassign $pulse rise fall
        lappend corners [expr {$rise - 0.05}] 0.0 [expr {$rise + 0.05}] $vdd \
            [expr {$fall - 0.05}] $vdd [expr {$fall + 0.05}] 0.0
    }
    return $corners
}

proc output_corners {edges} {
    global vdd
    set corners {0 0.0}
    foreach edge $edges {
        lassign $edge at reset
        lappend corners [expr {$at - 0.1}] 0.0 [expr {$at + 0.1}] $vdd $reset $vdd [expr {$reset + 0.2}] 0.0
    }
    return $corners
}

proc held_corners {held} {
    set corners [list 0 [expr {1.65 + [lindex $held 0]}]]
    set previous [lindex $held 0]
    foreach {at value} [lrange $held 1 end] {
        lappend corners [expr {$at - 0.1}] [expr {1.65 + $previous}] [expr {$at + 0.1}] [expr {1.65 + $value}]
        set previous $value
    }
    return $corners
}

# The kick lands on the negative plate, so a spike of height h moves the
# differential by h.
proc spike_corners {spikes} {
    set corners {0 1.65}
    foreach spike $spikes {
        lassign $spike at height
        lappend corners [expr {$at - 1.0}] 1.65 $at [expr {1.65 - $height}] [expr {$at + 1.0}] 1.65
    }
    return $corners
}

# Bench columns from corners in ns. Pulses are {rise fall}, output edges
# {at reset}, held is the first differential then {time value} steps, and
# spikes are {time height}.
proc waveforms {stop pulses {outp {}} {outn {}} {held 0.0} {spikes {}}} {
    global vdd
    set signals [dict create v(cmpclk) [clock_corners $pulses] v(outp) [output_corners $outp] \
        v(outn) [output_corners $outn] v(xdut.vtop_p) [held_corners $held] \
        v(xdut.vtop_n) [spike_corners $spikes]]
    set times [list 0 $stop]
    dict for {name corners} $signals {
        foreach {at value} $corners {
            lappend times $at
        }
    }
    set kept {}
    foreach at [lsort -real -unique $times] {
        if {$at <= $stop} {
            lappend kept $at
        }
    }
    set times $kept
    set data [dict create time [lmap at $times {expr {$at * 1e-9}}] v(vdd) [lrepeat [llength $times] $vdd]]
    dict for {name corners} $signals {
        dict set data $name [lmap at $times {level $corners $at}]
    }
    return $data
}

proc text_file {name text} {
    set path [file join [harness::temporary_folder] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Cycles

harness::case cycles_found {
    set data [waveforms 100 {{10 20} {40 55} {70 80}}]
    lmap cycle [decision::cycles $data $vdd] {
        lmap edge $cycle {format %.6g [expr {$edge * 1e9}]}
    }
} {{10 20} {40 55} {70 80}}

harness::case cycles_none {
    decision::cycles [waveforms 100 {}] $vdd
} {}

harness::refuses cycles_never_falls {
    decision::cycles [waveforms 100 {{10 20} {40 120}}] $vdd
} {decision: CMPCLK rises at 4*e-8 s and does not fall before the data ends}

# One decision

proc decide {outp outn {held 0.0}} {
    global vdd
    set result [decision::one [waveforms 70 {{20 50}} $outp $outn $held] $vdd 20e-9 50e-9]
    set delay [dict get $result delay]
    if {$delay ne ""} {
        set delay [format %.6g [expr {$delay * 1e9}]]
    }
    list [dict get $result winner] $delay
}

harness::case one_outp_first {
    decide {{32 50}} {{38 50}}
} {outp 12}

harness::case one_outn_first {
    decide {{40 50}} {{29 50}}
} {outn 9}

harness::case one_outp_alone {
    decide {{27.5 50}} {}
} {outp 7.5}

harness::case one_neither {
    decide {} {}
} {none {}}

harness::case one_after_fall {
    decide {{55 60}} {}
} {none {}}

# The plate steps up and settles just before the reading at 15 ns, and
# steps again before the clock rises at 20 ns.
harness::case one_held_before_clock {
    set data [waveforms 70 {{20 50}} {{30 50}} {} {0.001 14.85 0.003 15.4 0.007}]
    set rise [measure::crossing [dict get $data time] [dict get $data v(cmpclk)] [expr {$vdd / 2}] rise 0 70e-9]
    format %.6g [dict get [decision::one $data $vdd $rise 50e-9] held]
} 0.003

# Figures of the decision bench

# Two pulses, the first at +0.5 LSB and the second at -0.5 LSB, with the
# given output edges in ns after each rise.
proc decision_data {positive negative} {
    global lsb
    set outp {}
    set outn {}
    foreach {decision rise} [list $positive 10 $negative 60] {
        lassign $decision sense after
        if {$sense ne "none"} {
            lappend $sense [list [expr {$rise + $after}] [expr {$rise + 30}]]
        }
    }
    waveforms 110 {{10 40} {60 90}} $outp $outn [list [expr {$lsb / 2}] 50 [expr {-$lsb / 2}]]
}

proc decision_figures {positive negative} {
    global vdd lsb
    lassign [decision::figures [decision_data $positive $negative] $vdd $lsb] figures notes
    list [rounded $figures] $notes
}

harness::case figures_positive_slower {
    decision_figures {outp 12} {outn 8}
} {{held_neg_lsb -0.5 held_pos_lsb 0.5 tdec_neg_ns 8 tdec_ns 12 tdec_pos_ns 12} {}}

harness::case figures_negative_slower {
    decision_figures {outp 8} {outn 17}
} {{held_neg_lsb -0.5 held_pos_lsb 0.5 tdec_neg_ns 17 tdec_ns 17 tdec_pos_ns 8} {}}

harness::case figures_wrong_positive {
    decision_figures {outn 12} {outn 8}
} {{held_neg_lsb -0.5 held_pos_lsb 0.5 tdec_neg_ns 8} {{OUTN won at +0.5 LSB, the wrong sense}}}

harness::case figures_wrong_negative {
    decision_figures {outp 12} {outp 8}
} {{held_neg_lsb -0.5 held_pos_lsb 0.5 tdec_pos_ns 12} {{OUTP won at -0.5 LSB, the wrong sense}}}

harness::case figures_no_decision {
    decision_figures {outp 12} {none 0}
} {{held_neg_lsb -0.5 held_pos_lsb 0.5 tdec_pos_ns 12} {{no decision at -0.5 LSB while CMPCLK was high}}}

# The bench opens with CMPCLK high, as after a decision, and its first
# fall is no pulse.
harness::case figures_clock_starts_high {
    set data [decision_data {outp 12} {outn 8}]
    dict set data v(cmpclk) [lreplace [dict get $data v(cmpclk)] 0 0 $vdd]
    lassign [decision::figures $data $vdd $lsb] figures notes
    list [rounded $figures] $notes
} {{held_neg_lsb -0.5 held_pos_lsb 0.5 tdec_neg_ns 8 tdec_ns 12 tdec_pos_ns 12} {}}

harness::refuses figures_one_pulse {
    decision::figures [waveforms 100 {{10 40}}] $vdd $lsb
} {decision: expected two CMPCLK pulses, found 1}

harness::refuses figures_three_pulses {
    decision::figures [waveforms 160 {{10 40} {60 90} {110 140}}] $vdd $lsb
} {decision: expected two CMPCLK pulses, found 3}

harness::refuses figures_missing_column {
    set data [decision_data {outp 12} {outn 8}]
    dict unset data v(outn)
    decision::figures $data $vdd $lsb
} {*v(outn)*}

# Decision time model

harness::case model_tt {
    set capacitance [table::get $sizes cmp_cint]
    set swing [table::get $sizes cmp_swing_tt]
    set tail [expr {[table::get $sizes cmp_tail_ratio] * [table::get $sizes cmp_ibias]}]
    set tau [table::get $sizes cmp_latch_tau]
    set gm_id [table::get $sizes cmp_gm_id_tt]
    set hand [expr {$capacitance * $swing / ($tail / 2.0)
        + $tau * log([table::get $sizes vdd] / ($gm_id * $swing * $lsb / 2.0))}]
    near [decision::model $sizes tt] $hand 1e-12
} 1

harness::refuses model_unknown_corner {
    decision::model $sizes hot
} {decision: the sizes table has no cmp_swing_hot for corner hot}

# Kickback peak

proc peak {spikes} {
    set data [waveforms 100 {{20 40}} {} {} 0.001 $spikes]
    format %.6g [kickback::peak $data 20e-9 50e-9]
}

harness::case peak_positive {
    peak {{25 0.004}}
} 0.004

harness::case peak_negative {
    peak {{25 -0.003}}
} 0.003

harness::case peak_larger_first {
    peak {{25 0.005} {35 -0.002}}
} 0.005

harness::case peak_larger_second {
    peak {{25 -0.002} {35 0.005}}
} 0.005

harness::case peak_negative_larger_second {
    peak {{25 0.002} {35 -0.006}}
} 0.006

# The window runs from 15 ns to 65 ns.
harness::case peak_outside_window {
    peak {{10 0.02} {25 0.004} {70 -0.02}}
} 0.004

# Kickback figures

# Eight pulses 50 ns apart, two each at +0.5 LSB, -0.5 LSB, the positive
# end and the negative end. Spikes and left errors are given in LSB.
# Pulses 100 apart, each with a window of 50 for its peak, and the held
# level moving only between the windows
proc kickback_data {spike_pos spike_neg left_pos left_neg {pulses 6} {outp {{30 40}}}} {
    global lsb
    set cycles {}
    for {set index 0} {$index < $pulses} {incr index} {
        set rise [expr {20 + 100 * $index}]
        lappend cycles [list $rise [expr {$rise + 20}]]
    }
    set held [list [expr {$lsb / 2}] 80 [expr {-$lsb / 2}] 180 1.0 \
        280 [expr {1.0 + $left_pos * $lsb}] 380 -1.0 480 [expr {-1.0 - $left_neg * $lsb}]]
    set spikes [list [list 25 [expr {$spike_pos * $lsb}]] [list 125 [expr {-$spike_neg * $lsb}]]]
    waveforms [expr {20 + 100 * $pulses}] $cycles $outp {{130 140}} $held $spikes
}

proc kickback_figures {args} {
    global vdd lsb
    lassign [kickback::figures [kickback_data {*}$args] $vdd $lsb 50e-9] figures notes
    set chosen {}
    foreach name {peak_pos_lsb peak_neg_lsb left_pos_lsb left_neg_lsb kick_lsb full_pos_v full_neg_v} {
        lappend chosen [format %.6g [dict get $figures $name]]
    }
    list $chosen $notes
}

harness::case kickback_from_peak {
    kickback_figures 0.08 0.03 0.05 0.02
} {{0.08 0.03 0.05 0.02 0.08 1 -1} {}}

harness::case kickback_from_left {
    kickback_figures 0.03 0.04 0.06 0.09
} {{0.03 0.04 0.06 0.09 0.09 1 -1} {}}

harness::case kickback_held {
    set figures [lindex [kickback::figures [kickback_data 0.08 0.03 0.05 0.02] $vdd $lsb 50e-9] 0]
    list [format %.6g [dict get $figures held_pos_lsb]] [format %.6g [dict get $figures held_neg_lsb]]
} {0.5 -0.5}

harness::case kickback_no_decision {
    lindex [kickback_figures 0.08 0.03 0.05 0.02 6 {}] 1
} {{the decision at +0.5 LSB gave none, not outp}}

harness::refuses kickback_five_pulses {
    kickback::figures [kickback_data 0.08 0.03 0.05 0.02 5] $vdd $lsb 50e-9
} {kickback: expected six CMPCLK pulses, found 5}

harness::refuses kickback_seven_pulses {
    kickback::figures [kickback_data 0.08 0.03 0.05 0.02 7] $vdd $lsb 50e-9
} {kickback: expected six CMPCLK pulses, found 7}

harness::refuses kickback_missing_column {
    set data [kickback_data 0.08 0.03 0.05 0.02]
    dict unset data v(xdut.vtop_n)
    kickback::figures $data $vdd $lsb 50e-9
} {*v(xdut.vtop_n)*}

# Raw files

set channel [open tests/cases/bench_noise.raw r]
set raw_text [read $channel]
close $channel

proc raw_variant {changes} {
    global raw_text
    text_file case.raw [string map $changes $raw_text]
}

harness::case raw_read {
    set raw [noise::read_raw tests/cases/bench_noise.raw]
    list [dict get $raw names] [dict get $raw rows]
} {{frequency onoise_spectrum some_name} {{1.0e+03 2.0e-08 3.0e-09} {1.0e+04 1.0e-08 4.0e-09}}}

harness::case raw_column {
    set raw [noise::read_raw tests/cases/bench_noise.raw]
    list [noise::column $raw some_name] [noise::column $raw frequency]
} {{3.0e-09 4.0e-09} {1.0e+03 1.0e+04}}

harness::refuses raw_column_twice {
    set raw [noise::read_raw [raw_variant {some_name onoise_spectrum}]]
    noise::column $raw onoise_spectrum
} {noise: the raw file has 2 columns named onoise_spectrum}

harness::refuses raw_column_absent {
    noise::column [noise::read_raw tests/cases/bench_noise.raw] inoise_spectrum
} {noise: the raw file has 0 columns named inoise_spectrum}

harness::refuses raw_missing {
    noise::read_raw tests/cases/bench_absent.raw
} {noise: no raw file at tests/cases/bench_absent.raw}

harness::refuses raw_point_count {
    noise::read_raw [raw_variant {"No. Points: 2" "No. Points: 3"}]
} {noise: *case.raw holds 8 fields for 3 points of 3 variables}

harness::refuses raw_not_a_number {
    noise::read_raw [raw_variant {4.0e-09 4.0e-O9}]
} {noise: *case.raw holds a value that is not a number: 4.0e-O9}

# ngspice prints a NaN density as nan, which string is double takes for a
# number.
harness::case raw_nan {
    catch {noise::read_raw [raw_variant {4.0e-09 nan}]} message
    string match {noise: *case.raw holds a value that is not a number: nan} $message
} 1

harness::refuses raw_out_of_order {
    noise::read_raw [raw_variant {" 0\t" " 1\t" " 1\t" " 0\t"}]
} {noise: *case.raw, point 0 is out of order}

harness::refuses raw_not_raw {
    noise::read_raw tests/cases/measure_wrdata.data
} {noise: tests/cases/measure_wrdata.data is not an ASCII raw file}

# Sources

proc log_grid {low high per_decade} {
    set frequencies {}
    for {set index 0} {[set frequency [expr {$low * pow(10.0, double($index) / $per_decade)}]] <= $high * 1.000001} {incr index} {
        lappend frequencies $frequency
    }
    return $frequencies
}

set noise_grid [log_grid 1e3 1e8 20]
set noise_densities [lmap frequency $noise_grid {expr {sqrt(1e-26 + 3e-20 / $frequency)}}]

harness::case densities_at_points {
    lmap value [noise::densities_at {1e3 1e4 1e5} {4e-9 2e-9 1e-9} {1e3 1e4 1e5}] {format %.6g $value}
} {4e-09 2e-09 1e-09}

harness::case densities_at_between {
    set value [noise::densities_at {1e3 1e5} {4e-9 1e-9} {1e4}]
    near $value 2e-9 1e-9
} 1

harness::refuses densities_at_below {
    noise::densities_at {1e3 1e5} {4e-9 1e-9} {999.0 1e4}
} {noise: 999.0 Hz lies outside the spectrum, 1e3 to 1e5 Hz}

harness::refuses densities_at_above {
    noise::densities_at {1e3 1e5} {4e-9 1e-9} {1e4 1.01e5}
} {noise: 1.01e5 Hz lies outside the spectrum, 1e3 to 1e5 Hz}

harness::refuses densities_at_falling {
    noise::densities_at {1e3 1e5} {4e-9 1e-9} {2e4 1e4}
} {noise: the frequencies asked for do not rise at 1e4 Hz}

harness::refuses densities_at_grid_falling {
    noise::densities_at {1e3 1e5 1e4} {4e-9 1e-9 2e-9} {2e4}
} {noise: the spectrum's frequencies do not rise at 1e4 Hz}

harness::refuses densities_at_zero {
    noise::densities_at {1e3 1e4 1e5} {4e-9 0.0 1e-9} {2e4}
} {noise: a density of 0.0 can't be interpolated}

harness::refuses densities_at_garbled {
    noise::densities_at {1e3 1e4 1e5} {4e-9 2e-O9 1e-9} {2e4}
} {noise: a density of 2e-O9 can't be interpolated}

harness::refuses densities_at_unequal {
    noise::densities_at {1e3 1e4 1e5} {4e-9 2e-9} {2e4}
} {noise: a spectrum needs two points or more, with a density for each frequency}

# Each bin of one record below the band carries the density made up for
# the interpolation's sinc^4, and nothing lies above it. The log-log
# interpolation of 20 points a decade bends from W + K/f by less than 0.1%
# near the corner.
proc waveform_bins {seed count step band} {
    global noise_grid noise_densities
    expr {srand($seed)}
    set samples [noise::waveform $noise_grid $noise_densities $count $step $band]
    set pi [expr {acos(-1.0)}]
    set inside 0
    set worst 0.0
    set outside 0.0
    foreach bin [noise::periodogram $samples $step] {
        lassign $bin frequency density
        if {$frequency <= $band} {
            set argument [expr {$pi * $frequency * $step}]
            set target [expr {(1e-26 + 3e-20 / $frequency) / pow(sin($argument) / $argument, 4)}]
            set worst [expr {max($worst, abs($density / $target - 1.0))}]
            incr inside
        } else {
            set outside [expr {max($outside, $density)}]
        }
    }
    list $inside [expr {$worst < 0.003}] [expr {$outside < 1e-40}]
}

harness::case waveform_bins_in_band {
    waveform_bins 1 4096 5e-9 25e6
} {512 1 1}

harness::case waveform_same_seed {
    global noise_grid noise_densities
    expr {srand(7)}
    set first [noise::waveform $noise_grid $noise_densities 256 5e-9 25e6]
    expr {srand(7)}
    set second [noise::waveform $noise_grid $noise_densities 256 5e-9 25e6]
    expr {srand(8)}
    set third [noise::waveform $noise_grid $noise_densities 256 5e-9 25e6]
    list [expr {$first eq $second}] [expr {$first eq $third}]
} {1 0}

harness::refuses waveform_count {
    noise::waveform $noise_grid $noise_densities 3000 5e-9 25e6
} {noise: a waveform needs a power of two of 4 samples or more, not 3000}

harness::refuses waveform_band_nyquist {
    noise::waveform $noise_grid $noise_densities 4096 5e-9 100e6
} {noise: a band of 100e6 Hz must lie between * Hz and half the sample rate}

harness::refuses waveform_below_grid {
    noise::waveform $noise_grid $noise_densities 256 5e-6 5e4
} {noise: 781.2* Hz lies outside the spectrum, *}

harness::case periodogram_sine {
    set step 1e-9
    set count 1024
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {0.5 * sin(2.0 * acos(-1.0) * 16 * $n / $count)}]
    }
    set spectrum [noise::periodogram $samples $step]
    list [llength $spectrum] [format %.6g [lindex $spectrum 15 0]] \
        [near [lindex $spectrum 15 1] [expr {0.125 * $count * $step}] 1e-9] [expr {[lindex $spectrum 14 1] < 1e-30}]
} {511 1.5625e+07 1 1}

harness::refuses periodogram_count {
    noise::periodogram [lrepeat 1000 0.0] 1e-9
} {noise: a periodogram needs a power of two of 4 samples or more, not 1000}

harness::refuses periodogram_garbled {
    noise::periodogram {0.0 0.1 0.2 nan} 1e-9
} {noise::periodogram: samples item 3 is not a number: nan}

harness::case source_lines {
    set lines [noise::source noisep noisep {0.5 -0.25 0.125 1e-7} 5e-9]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 4] [lindex $lines 5] [lindex $lines end]
} {7 {bnoisep noisep 0 v = pwl(time,} {+ 0, 0.5,} {+ 1.5e-08, 1e-07,} {+ 2e-08, 0.5} {+ )}}

# A source in ngspice, across 1 ohm and read every half sample as the
# bench reads it, must give its density in the bench's bands. The upper
# band sees the half-sample reading as cos^4 where the interpolation gives
# sinc^4, about 2% apart at 25 MHz.
harness::case source_spectrum {
    global noise_grid noise_densities
    set step 5e-9
    set count 4096
    expr {srand(1)}
    set samples [noise::waveform $noise_grid $noise_densities $count $step 25e6]
    set folder [harness::temporary_folder]
    set channel [open [file join $folder source.sp] w]
    puts $channel [join [concat [list "noise source"] [noise::source noisep node $samples $step] \
        [list "rload node 0 1" .control "set num_threads=1" "tran [expr {$step / 2}] [expr {$count * $step}] 0 [expr {$step / 2}]" \
        linearize "set wr_singlescale" "set wr_vecnames" "wrdata source.data v(node)" .endc .end]] \n]
    close $channel
    exec -ignorestderr sh -c "cd '$folder' && ngspice -b source.sp >source.log 2>&1"

    set read [dict get [measure::read_columns [file join $folder source.data] v(node)] v(node)]
    set spectrum [noise::periodogram [lrange $read 0 [expr {2 * $count - 1}]] [expr {$step / 2}]]
    lmap {low high} {2e5 1e6 1e6 5e6 5e6 1e7 1e7 2.5e7} {
        set expected {}
        foreach bin $spectrum {
            set frequency [lindex $bin 0]
            if {$frequency >= $low && $frequency < $high} {
                lappend expected [expr {1e-26 + 3e-20 / $frequency}]
            }
        }
        near [measure::band_mean $spectrum $low $high] [expr {[tcl::mathop::+ {*}$expected] / [llength $expected]}] 0.03
    }
} {1 1 1 1}

# Seed

harness::case seed_of_sample {
    noise::seed {SIGNOFF_SEED 17} tests/cases/absent_header.spice
} 17

harness::case seed_of_header {
    noise::seed {SIGNOFF_SEED {}} [text_file header.spice "* tt\n.lib models.lib mos_tt\n.option seed=3 reltol=1e-4\n.temp 27\n"]
} 3

harness::refuses seed_garbled {
    noise::seed {SIGNOFF_SEED 1x} tests/cases/absent_header.spice
} {noise: the seed 1x is not an integer}

harness::refuses seed_none {
    noise::seed {} [text_file header.spice "* tt\n.option reltol=1e-4\n"]
} {noise: neither SIGNOFF_SEED nor the header * gives a seed}

harness::refuses seed_no_header {
    noise::seed {} tests/cases/absent_header.spice
} {noise: no header at tests/cases/absent_header.spice}

# Integrated noise

harness::case integrate_white {
    set frequencies [log_grid 1e3 1e9 100]
    set density 10e-9
    set total [noise::integrate $frequencies [lrepeat [llength $frequencies] $density] 150e-9 1e3]
    near $total [expr {sqrt($density * $density / (2.0 * 150e-9))}] 0.03
} 1

harness::refuses integrate_zero {
    set frequencies [log_grid 1e3 1e9 100]
    noise::integrate $frequencies [lrepeat [llength $frequencies] 0.0] 150e-9 1e3
} {noise: the integrated noise is not positive*}

# Transfer of a source to its sense

set ramp_source {0.0 0.3 -0.2 0.7 1.1 -0.5 0.2 0.9 -0.8 0.4 0.6}

harness::case transfer_double {
    format %.9g [noise::transfer $ramp_source [lmap value $ramp_source {expr {2.0 * $value + 0.25}}]]
} 2

harness::refuses transfer_unequal {
    noise::transfer $ramp_source [lrange $ramp_source 1 end]
} {noise: a source and its sense need ten samples or more of equal count}

harness::refuses transfer_nine {
    noise::transfer [lrange $ramp_source 0 8] [lrange $ramp_source 0 8]
} {noise: a source and its sense need ten samples or more of equal count}

harness::refuses transfer_constant_zero {
    noise::transfer [lrepeat 11 0.0] $ramp_source
} {noise: the source does not move}

# The mean of a constant 0.1 rounds away from 0.1, so the sum of squares
# is a rounding residue above zero rather than zero.
harness::case transfer_constant {
    catch {noise::transfer [lrepeat 11 0.1] $ramp_source} message
    set message
} {noise: the source does not move}

# S-curve decisions

# Eight pulses 30 ns apart, the first two skipped. Each pulse holds its
# own differential and is decided by outp, outn or neither.
proc scurve_data {pulses} {
    set cycles {}
    set outp {}
    set outn {}
    set held {0.0}
    set index 0
    foreach {winner differential} $pulses {
        set rise [expr {10 + 30 * $index}]
        lappend cycles [list $rise [expr {$rise + 15}]]
        lappend held [expr {$rise - 8}] $differential
        if {$winner ne "none"} {
            lappend $winner [list [expr {$rise + 6}] [expr {$rise + 15}]]
        }
        incr index
    }
    waveforms [expr {30 * $index + 10}] $cycles $outp $outn $held
}

set scurve [scurve_data {outp 0.0 outn 0.0 outp 1e-4 outn -2e-4 none 5e-4 outp 3e-4 outn -1e-4 outn -4e-4}]

harness::case decisions_mapped {
    set result [noise::decisions $scurve $vdd 2 {0 3 -2} 2]
    list [lmap offset [dict get $result offsets] {format %.6g $offset}] [dict get $result ones] \
        [dict get $result levels] [dict get $result undecided]
} {{0.0001 -0.0002 0.0003 -0.0001 -0.0004} {1 0 1 0 0} {0 0 3 -2 -2} 1}

harness::refuses decisions_too_few {
    noise::decisions $scurve $vdd 2 {0 3 -2} 3
} {noise: expected 9 counted decisions, found 6}

harness::refuses decisions_too_many {
    noise::decisions $scurve $vdd 1 {0 3 -2} 2
} {noise: expected 6 counted decisions, found 7}

harness::done
