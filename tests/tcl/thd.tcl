source tests/harness.tcl
source benches/thd_fourier.tcl

set harmonics {2 3 4 5 6 7 8 9}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}g $value}
}

proc text_file {name text} {
    set path [file join [harness::temporary_folder] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A held sine at bin of count with the given harmonics, {harmonic dBc ...}
proc held_sine {count bin amplitude levels} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$amplitude * sin(2 * $pi * $bin * $n / $count + 0.3)}]
        foreach {harmonic level} $levels {
            set value [expr {$value + $amplitude * pow(10, $level / 20.0) * sin(2 * $pi * $harmonic * $bin * $n / $count + 0.7 * $harmonic)}]
        }
        lappend samples $value
    }
    return $samples
}

# Coherent bin

harness::case bin_32 {
    thd::bin 32 $harmonics
} 15

harness::case bin_64 {
    thd::bin 64 $harmonics
} 31

harness::case bin_256 {
    thd::bin 256 $harmonics
} 127

# 19 samples are the fewest that keep the tone and eight harmonics on bins
# of their own, and with 18 the Nyquist bin would have to take one.
harness::case bin_fewest {
    thd::bin 19 $harmonics
} 9

harness::refuses bin_one_short {
    thd::bin 18 $harmonics
} {thd: no bin of 18 samples keeps harmonics 2, 3, 4, 5, 6, 7, 8, 9 apart}

harness::case bin_harmonics_apart {
    set bin [thd::bin 32 $harmonics]
    set folded [lmap harmonic $harmonics {
        set value [expr {($harmonic * $bin) % 32}]
        expr {min($value, 32 - $value)}
    }]
    list [llength [lsort -unique $folded]] [expr {$bin in $folded || 0 in $folded || 16 in $folded}]
} {8 0}

harness::refuses bin_garbled {
    thd::bin 32x $harmonics
} {thd: a record needs an integer count of 4 samples or more, not 32x}

# Schedule

set schedule [thd::schedule 32 0 1e-6 10e-6 2e-6 2e-9 150e-9]

harness::case schedule_reads {
    set reads [dict get $schedule reads]
    list [llength $reads] [rounded [lindex $reads 0]] [rounded [lindex $reads end]] \
        [rounded [expr {[lindex $reads 1] - [lindex $reads 0]}]]
} {32 3.15e-06 0.00031315 1e-05}

harness::case schedule_stop {
    rounded [expr {[dict get $schedule stop] - [lindex [dict get $schedule reads] end]}]
} 1e-08

# The pulse's edges are centred on the rise and fall times.
harness::case schedule_pulse {
    lassign [dict get $schedule sample] kind low high delay rise fall width period
    list $kind $high [rounded [expr {$delay + $rise / 2}]] [rounded [expr {$delay + $rise + $width + $fall / 2}]] \
        [rounded $period] [rounded [lindex [dict get $schedule falls] 0]]
} {pulse @vdd 1e-06 3e-06 1e-05 3e-06}

harness::case schedule_dropped {
    set dropped [thd::schedule 32 1 1e-6 10e-6 2e-6 2e-9 150e-9]
    list [llength [dict get $dropped falls]] [llength [dict get $dropped reads]] \
        [rounded [lindex [dict get $dropped reads] 0]] [rounded [lindex [dict get $dropped counted] 0]]
} {33 32 1.315e-05 1.3e-05}

harness::case schedule_read_just_inside_hold {
    llength [dict get [thd::schedule 4 0 1e-6 10e-6 2e-6 2e-9 7.998e-6] reads]
} 4

harness::refuses schedule_read_just_past_hold {
    thd::schedule 4 0 1e-6 10e-6 2e-6 2e-9 7.9995e-6
} {thd: a read 7.9995e-6 s after the fall does not fit the hold of 8e-06 s}

harness::refuses schedule_edge_past_track {
    thd::schedule 4 0 1e-6 10e-6 2e-6 2e-6 150e-9
} {thd: an edge of 2e-6 s does not fit a track of 2e-6 s and a first hold of 1e-6 s}

harness::refuses schedule_no_samples {
    thd::schedule 0 0 1e-6 10e-6 2e-6 2e-9 150e-9
} {thd: the schedule needs one sample or more}

harness::refuses schedule_garbled {
    thd::schedule 32 0 1e-6 10us 2e-6 2e-9 150e-9
} {thd: the schedule's period must be a number above zero, not 10us}

# Held samples

set data [measure::read_columns tests/cases/thd_held.data]

harness::case held_differential {
    rounded [thd::held $data {0.0 0.5e-6 1.5e-6 2.5e-6 4e-6} xdut.vtop_p xdut.vtop_n]
} {0 1 2 0.5 -1}

harness::refuses held_past_the_end {
    thd::held $data {1e-6 4.5e-6} xdut.vtop_p xdut.vtop_n
} {thd: the read at 4.5e-6 s lies outside the data, 0* to 4* s}

harness::refuses held_not_rising {
    thd::held $data {2e-6 1e-6} xdut.vtop_p xdut.vtop_n
} {thd: the read times do not rise at 1e-6 s}

harness::refuses held_no_column {
    thd::held $data {1e-6} xdut.vtop_p xdut.top_n
} {thd: the data has no column v(xdut.top_n)}

harness::refuses held_garbled_data {
    measure::read_columns tests/cases/thd_held_garbled.data
} {measure::read_columns: tests/cases/thd_held_garbled.data line 3 holds a field that is not a number: 6.5e-0l}

harness::refuses held_missing_data {
    measure::read_columns tests/cases/thd_held_absent.data
} {measure::read_columns: no data file at tests/cases/thd_held_absent.data}

harness::case samples_round_trip {
    set path [file join [harness::temporary_folder] thd_samples.txt]
    thd::write_samples $path {3.15e-6 13.15e-6 23.15e-6} {2.5 -1.25 0.000125}
    rounded [thd::read_samples $path]
} {2.5 -1.25 0.000125}

harness::refuses samples_garbled {
    thd::read_samples tests/cases/thd_samples_garbled.txt
} {thd: tests/cases/thd_samples_garbled.txt line 3 is not a sample: 1 1.315000000e-05 -1.89607636l640e+00}

harness::refuses samples_skipped {
    thd::read_samples tests/cases/thd_samples_skipped.txt
} {thd: tests/cases/thd_samples_skipped.txt line 3 is not a sample: 2 2.315000000e-05 1.406241344055e+00}

harness::refuses samples_empty {
    thd::read_samples [text_file empty.txt "# sample read_s held_v\n"]
} {thd: * holds no samples}

harness::refuses samples_missing {
    thd::read_samples tests/cases/thd_samples_absent.txt
} {thd: no samples file at tests/cases/thd_samples_absent.txt}

# Top-plate network

harness::case groups_counted {
    thd::groups tests/cases/thd_network.spice
} {groups {plate1 2 plate0 1} total 4}

harness::case held_probe_line {
    thd::held_probe heldp xdut.vtop_p xdut.xcdac_p [thd::groups tests/cases/thd_network.spice]
} {bheldp heldp 0 v = v(xdut.vtop_p) - (2 * v(xdut.xcdac_p.plate1) + 1 * v(xdut.xcdac_p.plate0)) / 4}

harness::refuses groups_two_arrays {
    set channel [open tests/cases/thd_network.spice r]
    set text [read $channel]
    close $channel
    thd::groups [text_file two.spice [string map {"xarray TOP" "xother TOP PLATE0 PLATE1 VCM VSS cdac_array\nxarray TOP"} $text]]
} {thd: cdac holds 2 cdac_array instances, expected one}

harness::refuses groups_no_dac {
    thd::groups tests/cases/noise_network.spice
} {thd: the netlist tests/cases/noise_network.spice has no subcircuit cdac}

harness::refuses groups_missing {
    thd::groups tests/cases/thd_absent.spice
} {thd: no netlist at tests/cases/thd_absent.spice}

# Opening and windows

# A switch at 1.65 V whose gate sits 1.95 V over its input in track and
# whose conductance falls from 3 mS to nothing from 4 ns to 5 ns after
# SAMPLE falls at 3 us
set drive_data [dict create time {0.0 2.99e-6 2.999e-6 3.004e-6 3.005e-6 3.03e-6} \
    gate0 {0.0 1.95 1.95 1.9 0.0 0.0} g0 {0.0 3e-3 3e-3 3e-3 0.0 0.0}]

# The floor is Ct over the track time, 11.84 pF over 2 us.
set floor 5.92e-6

harness::case opening_delay {
    set entry [lindex [thd::opening $drive_data 1.65 3e-6 $floor] 0]
    rounded [list [dict get $entry drive] [dict get $entry conductance] [dict get $entry delay] [dict get $entry shut]]
} {1.95 0.003 4.5e-09 0}

harness::refuses opening_never {
    thd::opening [dict replace $drive_data g0 {0.0 3e-3 3e-3 3e-3 3e-3 3e-3}] 1.65 3e-6 $floor
} {thd: the switch at 1.65 V does not open after SAMPLE falls}

harness::case opening_off_in_track {
    set entry [lindex [thd::opening [dict replace $drive_data g0 {0.0 0.0 0.0 0.0 0.0 0.0}] 1.65 3e-6 $floor] 0]
    list [dict get $entry shut] [dict get $entry delay]
} {1 0.0}

# Just under the floor the switch counts as shut, and just over it must
# still open after the fall.
harness::case opening_just_under_floor {
    set low [expr {$floor * 0.99}]
    set entry [lindex [thd::opening [dict replace $drive_data g0 [list 0.0 $low $low $low $low $low]] 1.65 3e-6 $floor] 0]
    dict get $entry shut
} 1

harness::refuses opening_just_over_floor {
    set high [expr {$floor * 1.01}]
    thd::opening [dict replace $drive_data g0 [list 0.0 $high $high $high $high $high]] 1.65 3e-6 $floor
} {thd: the switch at 1.65 V does not open after SAMPLE falls}

harness::case opening_shut_at_one_input {
    set data [dict create time [dict get $drive_data time] gate0 [dict get $drive_data gate0] g0 [dict get $drive_data g0] \
        gate1 {0.0 -0.3 -0.3 -0.3 -0.3 -0.3} g1 {0.0 1e-15 1e-15 5e-15 1e-15 1e-15}]
    lmap entry [thd::opening $data {1.65 3.15} 3e-6 $floor] {dict get $entry shut}
} {0 1}

harness::refuses opening_no_column {
    thd::opening [dict remove $drive_data gate0] 1.65 3e-6 $floor
} {thd: the drive data has no column gate0}

set openings {
    {input 0.15 drive 2.2 conductance 4e-3 delay 4.2e-9}
    {input 1.65 drive 1.95 conductance 3e-3 delay 4.3e-9}
    {input 3.15 drive 1.7 conductance 2e-3 delay 4.8e-9}
}

harness::case delay_between_inputs {
    rounded [list [thd::delay_at $openings 0.9] [thd::delay_at $openings 2.4]]
} {4.25e-09 4.55e-09}

harness::case delay_held_at_the_ends {
    rounded [list [thd::delay_at $openings 0.0] [thd::delay_at $openings 3.3]]
} {4.2e-09 4.8e-09}

set record {}
for {set index 0} {$index < 64} {incr index} {
    lappend record [expr {$index + 1.0}]
}
set records [dict create p $record n [lmap value $record {expr {-$value}}]]

# Both sides share the grid that ends at the later opening, whichever side
# opens later, and each side stops at its own opening.
proc window_ends {corners} {
    set times [lmap {time value} $corners {set time}]
    list [rounded [lindex $times end-1]] [rounded [lindex $times end]] [rounded [lindex $times 0]]
}

harness::case windows_p_later {
    set corners [thd::windows [list {p 1.0e-5 n 0.999e-5}] $records 40e-9 0 1]
    list [window_ends [dict get $corners p]] [window_ends [dict get $corners n]]
} {{1e-05 1.00001e-05 9.96e-06} {9.99e-06 9.9901e-06 9.96e-06}}

harness::case windows_n_later {
    set corners [thd::windows [list {p 0.999e-5 n 1.0e-5}] $records 40e-9 0 1]
    list [window_ends [dict get $corners p]] [window_ends [dict get $corners n]]
} {{9.99e-06 9.9901e-06 9.96e-06} {1e-05 1.00001e-05 9.96e-06}}

harness::case windows_values {
    set corners [thd::windows [list {p 1.0e-5 n 1.0e-5} {p 2.0e-5 n 2.0e-5}] $records 40e-9 0 2]
    set values [rounded [lmap {time value} [dict get $corners p] {set value}]]
    list [llength $values] [lrange $values 0 2] [lrange $values 20 23] [lrange $values end-1 end]
} {44 {0 2 3} {21 0 0 34} {53 0}}

harness::case windows_drop_at_opening {
    set corners [thd::windows [list {p 1.0e-5 n 0.99999e-5}] $records 40e-9 0 1]
    lassign [lrange [dict get $corners n] end-3 end] open value after zero
    list [rounded [expr {$after - $open}]] [rounded $value] $zero
} {1e-10 -20.95 0.0}

# A later part takes the pieces after the earlier parts' pieces.
harness::case windows_later_part {
    set corners [thd::windows [list {p 1.0e-5 n 1.0e-5}] $records 40e-9 1 2]
    lrange [rounded [lmap {time value} [dict get $corners p] {set value}]] 0 2
} {0 34 35}

harness::refuses windows_overlap {
    thd::windows [list {p 1.0e-5 n 1.0e-5} {p 1.003e-5 n 1.003e-5}] $records 40e-9 0 2
} {thd: the window ending at 1.003e-5 s overlaps the one before}

harness::refuses windows_record_short {
    thd::windows [list {p 1e-5 n 1e-5} {p 2e-5 n 2e-5}] $records 40e-9 2 4
} {thd: 4 windows of 20 steps need more than the record's 64 steps}

harness::refuses windows_open_before_start {
    thd::windows [list {p 1.0e-5 n 0.995e-5}] $records 40e-9 0 1
} {thd: the n switch opens at 0.995e-5 s, before its window has begun}

harness::case record_count_for_windows {
    list [thd::record_count 32 40e-9] [thd::record_count 32 82e-9] [thd::record_count 64 40e-9] [thd::record_count 16 10e-9]
} {1024 2048 2048 1024}

# Figures

harness::case ktc_model_hand {
    rounded [thd::ktc_model 27 11.8401e-12] 5
} 1.8708e-05

harness::case ktc_model_hot {
    rounded [thd::ktc_model 125 11.8401e-12] 5
} 2.1547e-05

harness::refuses ktc_model_no_capacitance {
    thd::ktc_model 27 0
} {thd: kT/C needs a capacitance above zero and a temperature above absolute zero}

harness::refuses ktc_model_garbled {
    thd::ktc_model 27C 11.84e-12
} {thd: the temperature 27C is not a number}

set frequencies {1e5 1e6 1e7 1e8 1e9}
set densities {2e-9 2e-9 2e-9 1e-9 1e-10}

proc flat_spectrum {scale} {
    set spectrum {}
    foreach frequency {2e6 3e6 4e6 6e6 8e6 1e7 1.2e7} {
        lappend spectrum [list $frequency [expr {4e-18 * $scale}]]
    }
    return $spectrum
}

harness::case band_errors_match {
    lmap error [thd::band_errors [flat_spectrum 1.0] $frequencies $densities {{1e6 5e6} {5e6 1e7}}] {format %.3f $error}
} {0.000 0.000}

harness::case band_errors_high {
    rounded [thd::band_errors [flat_spectrum 1.101] $frequencies $densities {{1e6 5e6}}] 4
} 10.1

# The row takes the worst band of both sides, in either order.
harness::case worst_band_first {
    measure::greatest {10.1 2.0 0.5}
} 10.1

harness::case worst_band_last {
    measure::greatest {0.5 2.0 10.1}
} 10.1

harness::refuses band_errors_empty_band {
    thd::band_errors [flat_spectrum 1.0] $frequencies $densities {{2e7 5e7}}
} {thd: no line of the record lies in the band from 2e7 to 5e7 Hz}

# A first-order density of 1 at DC falls to half its power at 1 MHz.
proc first_order {frequencies corner} {
    lmap frequency $frequencies {expr {1.0 / sqrt(1.0 + ($frequency / $corner) ** 2)}}
}

harness::case corner_first_order {
    set grid {}
    for {set k 0} {$k <= 80} {incr k} {
        lappend grid [expr {1e3 * 10 ** ($k / 20.0)}]
    }
    format %.3g [thd::corner $grid [first_order $grid 1e6]]
} 1e+06

harness::refuses corner_not_reached {
    thd::corner {1e3 1e4 1e5} [first_order {1e3 1e4 1e5} 1e6]
} {thd: the density does not fall to half its power by 1e5 Hz}

harness::case spread_of_a_square {
    rounded [thd::spread {1.5 0.5 1.5 0.5}]
} 0.5

harness::refuses spread_garbled {
    thd::spread {1.5 0.5 x 0.5}
} {thd::spread: values item 2 is not a number: x}

harness::refuses spread_one_value {
    thd::spread {1.5}
} {thd: a spread needs two values or more}

harness::case rms_of_both_sides {
    rounded [thd::rms {3.0 4.0}]
} 3.53553

# fourier cross-check

harness::case reorder_moves_the_tone {
    set samples [held_sine 32 15 1.0 {3 -40}]
    set reordered [thd::reorder $samples 15]
    set transform [math::fourier::dft $reordered]
    set magnitudes [lmap pair [lrange $transform 0 16] {
        lassign $pair real imaginary
        expr {2.0 * hypot($real, $imaginary) / 32}
    }]
    lmap index {1 3 13 15} {format %.4f [lindex $magnitudes $index]}
} {1.0000 0.0100 0.0000 0.0000}

harness::case reorder_keeps_the_values {
    set samples [held_sine 32 15 1.0 {}]
    expr {[lsort -real [thd::reorder $samples 15]] eq [lsort -real $samples]}
} 1

harness::refuses reorder_not_coherent {
    thd::reorder [held_sine 32 15 1.0 {}] 16
} {thd: bin 16 of 32 samples is not coherent, it must lie in 1 to 31 and share no factor with 32}

harness::refuses reorder_garbled {
    thd::reorder {0.1 0.2 nan 0.4} 1
} {thd::reorder: samples item 2 is not a number: nan}

# A fine grid tends to sinc squared, and the grid of 64 points a sample
# averages the interpolation over 64 points.
harness::case interpolation_weight_fine_grid {
    set argument [expr {acos(-1) * 9 / 32}]
    near [thd::interpolation_weight 9 32 100000] [expr {(sin($argument) / $argument) ** 2}] 1e-6
} 1

harness::case interpolation_weight_grid {
    set sum 0.0
    for {set m 0} {$m < 64} {incr m} {
        set sum [expr {$sum + (64 - $m) * ($m == 0 ? 1 : 2) * cos(2 * acos(-1) * 9 * $m / (32 * 64))}]
    }
    near [thd::interpolation_weight 9 32 64] [expr {$sum / 64 / 64}] 1e-9
} 1

harness::case fourier_table {
    set channel [open tests/cases/thd_fourier.txt r]
    set levels [thd::fourier_levels [read $channel]]
    close $channel
    list [dict size $levels] [dict get $levels 1] [dict get $levels 3]
} {10 2.5 0.00075}

harness::refuses fourier_table_garbled {
    set channel [open tests/cases/thd_fourier_garbled.txt r]
    set text [read $channel]
    close $channel
    thd::fourier_levels $text
} {thd: fourier's table holds a field that is not a number: *5*156250*O*}

harness::refuses fourier_table_short {
    set channel [open tests/cases/thd_fourier_short.txt r]
    set text [read $channel]
    close $channel
    thd::fourier_levels $text
} {thd: fourier's table has no harmonic 7}

harness::refuses fourier_table_none {
    thd::fourier_levels "no analysis\n"
} {thd: fourier's table has no harmonic 0}

# ngspice's fourier of a held sine through the reordering and the weights
proc fourier_of {samples bin} {
    set path [file join [harness::temporary_folder] thd_samples.txt]
    set reads {}
    for {set index 0} {$index < [llength $samples]} {incr index} {
        lappend reads [expr {$index * 1e-5}]
    }
    thd::write_samples $path $reads $samples
    set result {}
    foreach line [split [exec tclsh benches/thd_fourier.tcl $path] \n] {
        lassign [split $line =] name value
        dict set result [string trim $name] [string trim $value]
    }
    return $result
}

harness::case fourier_third_at_70 {
    set result [fourier_of [held_sine 32 15 3.0 {3 -70}] 15]
    list [format %.2f [dict get $result fourier_thd_dbc]] [format %.2f [dict get $result fourier_h3_dbc]] \
        [format %.4f [dict get $result fourier_fundamental_v]]
} {-70.00 -70.00 3.0000}

harness::case fourier_every_harmonic {
    set levels {2 -80 3 -70 4 -90 5 -75 6 -95 7 -85 8 -100 9 -88}
    set result [fourier_of [held_sine 64 31 3.0 $levels] 31]
    set expected 0.0
    foreach {harmonic level} $levels {
        set expected [expr {$expected + pow(10, $level / 10.0)}]
    }
    list [expr {abs([dict get $result fourier_thd_dbc] - 10 * log10($expected)) < 0.01}] \
        [lmap {harmonic level} $levels {format %.1f [dict get $result fourier_h${harmonic}_dbc]}]
} {1 {-80.0 -70.0 -90.0 -75.0 -95.0 -85.0 -100.0 -88.0}}

harness::case fourier_against_dft {
    set result [fourier_of [held_sine 32 15 3.0 {3 -67.9 5 -80}] 15]
    expr {abs([dict get $result difference_db]) < 0.01}
} 1

harness::done
