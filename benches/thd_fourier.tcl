source [file join [file dirname [info script]] thd.tcl]

namespace eval thd {
    # The reordered record becomes one period of a PWL source with a corner
    # every microsecond, and fourier reads it on a grid of this many points a
    # sample.
    variable fourier_interval 1e-6
    variable fourier_grid 64
}

# With a coherent tone at bin b of N samples, sample n moves to (b·n) mod N.
# The reordered record holds one period of the tone, so the tone sits at bin
# 1 and harmonic h at bin h.
proc thd::reorder {samples bin} {
    set samples [measure::doubles thd::reorder samples $samples]
    set count [llength $samples]
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $count || [gcd $bin $count] != 1} {
        error "thd: bin $bin of $count samples is not coherent, it must lie in 1 to [expr {$count - 1}] and share no factor with $count"
    }
    set reordered [lrepeat $count 0.0]
    set index 0
    foreach value $samples {
        lset reordered [expr {($bin * $index) % $count}] $value
        incr index
    }
    return $reordered
}

# Weight of harmonic h in fourier's reading of a linear interpolation of N
# samples a period, on a grid of grid points a sample
proc thd::interpolation_weight {harmonic count grid} {
    if {$harmonic == 0} {
        return 1.0
    }
    set pi [expr {acos(-1)}]
    set ratio [expr {sin($pi * $harmonic / $count) / ($grid * sin($pi * $harmonic / ($count * $grid)))}]
    return [expr {$ratio * $ratio}]
}

proc thd::fourier_deck {samples} {
    variable fourier_interval
    variable fourier_grid
    set count [llength $samples]
    set points {}
    set index 0
    foreach value [concat $samples [lindex $samples 0]] {
        lappend points [expr {$index * $fourier_interval}] $value
        incr index
    }
    set period [expr {$count * $fourier_interval}]
    return [concat [list "thd: fourier of the held samples in the order of their phase"] \
        [noise::pwl vheld held $points] [list "rheld held 0 1" .control "set num_threads=1" \
        "set nfreqs=10" "set fourgridsize=[expr {$count * $fourier_grid}]" "set polydegree=1" \
        [format "tran %.9g %.9g" [expr {$fourier_interval / 8}] $period] \
        [format "fourier %.12g v(held)" [expr {1.0 / $period}]] .endc .end]]
}

# Magnitudes of harmonics 0 to 9 from fourier's table
proc thd::fourier_levels {text} {
    set magnitudes [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*Harmonic\s+Frequency\s+Magnitude} $line]} {
            set inside 1
            continue
        }
        if {!$inside || [regexp {^\s*-+} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            if {[dict size $magnitudes] > 0} {
                break
            }
            continue
        }
        if {[llength $fields] != 6 || ![string is integer -strict [lindex $fields 0]]} {
            error "thd: fourier's table holds a line that is not a harmonic: $line"
        }
        foreach field $fields {
            if {[measure::number $field] eq ""} {
                error "thd: fourier's table holds a field that is not a number: $line"
            }
        }
        dict set magnitudes [lindex $fields 0] [expr {abs([lindex $fields 2])}]
    }
    for {set harmonic 0} {$harmonic <= 9} {incr harmonic} {
        if {![dict exists $magnitudes $harmonic]} {
            error "thd: fourier's table has no harmonic $harmonic"
        }
    }
    return $magnitudes
}

# THD of harmonics 2 to 9 from fourier's magnitudes, each taken back
# through its interpolation weight
proc thd::fourier_thd {magnitudes count harmonics} {
    variable fourier_grid
    set tone [expr {[dict get $magnitudes 1] / [interpolation_weight 1 $count $fourier_grid]}]
    if {$tone <= 0} {
        error "thd: fourier finds no tone"
    }
    set levels [dict create]
    set sum 0.0
    foreach harmonic $harmonics {
        set magnitude [expr {[dict get $magnitudes $harmonic] / [interpolation_weight $harmonic $count $fourier_grid]}]
        set sum [expr {$sum + $magnitude * $magnitude}]
        dict set levels $harmonic [expr {20.0 * log10(max($magnitude, 1e-300) / $tone)}]
    }
    return [dict create thd_dbc [expr {10.0 * log10(max($sum, 1e-300) / ($tone * $tone))}] \
        fundamental $tone harmonics $levels]
}

# fourier of a samples file from the bench, beside it, against the bench's
# own DFT of the same samples
proc thd::fourier_main {path} {
    variable harmonics
    set samples [read_samples $path]
    set count [llength $samples]
    set bin [bin $count $harmonics]
    set folder [file dirname [file normalize $path]]
    set deck [file join $folder thd_fourier.sp]
    set log [file join $folder thd_fourier.log]
    set channel [open $deck w]
    puts $channel [join [fourier_deck [reorder $samples $bin]] \n]
    close $channel
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$deck' >'$log' 2>&1"} message]} {
        error "thd: ngspice failed on $deck ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set fourier [fourier_thd [fourier_levels $text] $count $harmonics]
    set dft [spectrum::thd $samples $bin $harmonics]
    set figures [dict create samples $count bin $bin fourier_thd_dbc [dict get $fourier thd_dbc] \
        dft_thd_dbc [dict get $dft thd_dbc] difference_db [expr {[dict get $fourier thd_dbc] - [dict get $dft thd_dbc]}] \
        fourier_fundamental_v [dict get $fourier fundamental] dft_fundamental_v [dict get $dft fundamental]]
    dict for {harmonic level} [dict get $fourier harmonics] {
        dict set figures fourier_h${harmonic}_dbc $level
    }
    measure::print $figures
}

measure::run_script [info script] {thd::fourier_main {*}$argv}
