package require math::fourier

namespace eval spectrum {}

# Checked arguments

# Samples are read as decimal numbers only. Tcl would take 010 as octal and
# Inf and NaN as numbers, and math::fourier::dft takes an item of two
# numbers as one complex sample.
proc spectrum::values {samples} {
    if {[catch {llength $samples}]} {
        error "spectrum::thd: the samples are not a list"
    }
    set decimal {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set values {}
    set index 0
    foreach text $samples {
        if {![regexp $decimal $text] || abs([set value [scan $text %e]]) > 1.7976931348623157e308} {
            error "spectrum::thd: sample $index is not a number: $text"
        }
        lappend values $value
        incr index
    }
    return $values
}

proc spectrum::whole {text} {
    if {![regexp {^[0-9]+$} $text]} {
        return ""
    }
    return [scan $text %d]
}

# An exact zero, which a pure tone can give, reads as -300 dB rather than
# as minus infinity.
proc spectrum::decibels {ratio} {
    return [expr {10.0 * log10(max($ratio, 1e-30))}]
}

# THD of a coherently sampled tone

proc spectrum::thd {samples bin harmonics} {
    set values [values $samples]
    set count [llength $values]

    set tone_bin [whole $bin]
    if {$tone_bin eq ""} {
        error "spectrum::thd: bin is not a whole number: $bin"
    }
    if {[catch {llength $harmonics}] || [llength $harmonics] == 0} {
        error "spectrum::thd: no harmonics are given"
    }
    set orders {}
    foreach text $harmonics {
        set order [whole $text]
        if {$order eq "" || $order < 2} {
            error "spectrum::thd: harmonic $text is not a whole number of 2 or more"
        }
        lappend orders $order
    }

    # Room between DC and Nyquist
    set top [expr {($count - 1) / 2}]
    set least [expr {2 * [llength $orders] + 3}]
    if {$count < $least} {
        error "spectrum::thd: $count samples are too few to keep the tone and [llength $orders] harmonics apart, which takes $least or more"
    }
    if {$tone_bin < 1 || $tone_bin > $top} {
        error "spectrum::thd: bin $tone_bin lies outside 1 to $top for $count samples"
    }

    # Folded harmonics
    # A harmonic on Nyquist shows only its cosine part, so its level would
    # depend on its phase. An odd count has no Nyquist bin.
    set bins [dict create]
    set owners [dict create $tone_bin "the tone"]
    foreach order $orders {
        set folded [expr {$order * $tone_bin % $count}]
        if {$folded > $count / 2} {
            set folded [expr {$count - $folded}]
        }
        set where "harmonic $order of bin $tone_bin in $count samples"
        if {$folded == 0} {
            error "spectrum::thd: $where folds onto DC"
        }
        if {2 * $folded == $count} {
            error "spectrum::thd: $where folds onto Nyquist, bin $folded"
        }
        if {[dict exists $owners $folded]} {
            error "spectrum::thd: $where folds onto bin $folded, which [dict get $owners $folded] takes"
        }
        dict set owners $folded "harmonic $order"
        dict set bins $order $folded
    }

    # Transform
    # math::fourier::dft returns X(k), the sum of x(n)·exp(-2πjkn/N), for k
    # from 0 to N-1 and unscaled, so a sine of amplitude A gives |X| = A·N/2
    # in its bin. It runs an FFT for a power-of-two count and the plain
    # DFT for any other, so every count works.
    set transform [math::fourier::dft $values]
    set powers {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        lassign [lindex $transform $k] real imaginary
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }

    # Largest other line
    # A record whose tone is not its largest line reads at least that line
    # against the tone, so a tone in the wrong bin or a switch that stops
    # tracking reads at or above 0 dBc rather than stopping the bench. Lines
    # within 1e-9 of the tone's power count as equal, since the transform's
    # rounding can leave an equal line a hair under the tone.
    set tone [lindex $powers $tone_bin]
    if {$tone <= 0} {
        error "spectrum::thd: bin $tone_bin holds no power"
    }
    set largest ""
    for {set k 1} {$k <= $count / 2} {incr k} {
        if {$k != $tone_bin && ($largest eq "" || [lindex $powers $k] > [lindex $powers $largest])} {
            set largest $k
        }
    }
    set spur [expr {[lindex $powers $largest] / $tone}]
    if {$spur >= 1.0 - 1e-9} {
        set spur [expr {max($spur, 1.0)}]
    }

    # Levels
    set levels [dict create]
    set distortion 0.0
    dict for {order folded} $bins {
        set power [lindex $powers $folded]
        set distortion [expr {$distortion + $power}]
        dict set levels $order [decibels [expr {$power / $tone}]]
    }
    set thd [decibels [expr {$distortion / $tone}]]
    if {$spur >= 1.0} {
        set thd [expr {max($thd, [decibels $spur])}]
    }
    return [dict create thd_dbc $thd fundamental [expr {2.0 * sqrt($tone) / $count}] \
        harmonics $levels bins $bins largest_bin $largest largest_dbc [decibels $spur]]
}
