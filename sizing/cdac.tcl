namespace eval cdac {
    # The SAR logic's own decoder weights, kept apart from the weight list
    # that builds the arrays, so that an array off its nominal weights shows
    # up as nonlinearity.
    variable nominal {512 256 128 64 64 32 16 8 4 2 1}
    variable groups {10 9 8 7 6 5 4 3 2 1 0}
    variable leaves {}
}

# Weight list

proc cdac::weights {values} {
    variable nominal
    if {[llength $values] != [llength $nominal]} {
        error "cdac::weights: [llength $values] group weights given, the arrays have [llength $nominal] groups"
    }
    foreach value $values {
        units $value
    }
    return $values
}

proc cdac::units {value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "cdac: group weight \"$value\" is not a whole number of units of at least 1"
    }
    return $value
}

# Kit MIM model

proc cdac::lib_text {file} {
    if {![file readable $file]} {
        error "cdac: no kit model file at $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Area and perimeter capacitance of cap_cmim at one corner (F/um2, F/um),
# and its mismatch, as the kit's ngspice models give them.
proc cdac::mim_model {folder corner} {
    set section cap_[dict get [spice::corner $corner] cap]
    set text [lib_text [file join $folder cornerCAP.lib]]
    if {![regexp -nocase "\\.LIB $section\\s*\n\\.param cap_carea\\s*=\\s*(\\S+)" $text -> area]} {
        error "cdac: cornerCAP.lib has no cap_carea in its section $section"
    }
    if {![regexp {^([0-9.]+\*)?[0-9.]+[Ee][-+]?[0-9]+$} $area]} {
        error "cdac: cornerCAP.lib gives cap_carea in $section as $area, not a number or a product of two"
    }
    set area [expr [string map {E e} $area]]

    set text [lib_text [file join $folder capacitors_mod.lib]]
    if {![regexp {\.model cmim_core C \([^)]*CJ=cap_carea CJSW=(\S+)\)} $text -> perimeter]} {
        error "cdac: capacitors_mod.lib has no cmim_core model with CJ=cap_carea and CJSW"
    }

    # The mismatch model scales the whole unit by 1 + (g - 1)/sqrt(area in
    # um2), with g = agauss(1, 0.01, 1), so sigma is 1% over sqrt(area).
    set text [lib_text [file join $folder capacitors_mod_mismatch.lib]]
    if {![regexp {cap_carea_mm='agauss\(1, (\S+), [^)]*\)\)'} $text -> relative]
        || ![string match "*scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'*" $text]} {
        error "cdac: capacitors_mod_mismatch.lib does not hold the expected cap_cmim mismatch model"
    }
    return [dict create area $area perimeter [expr {double($perimeter)}] mismatch [expr {double($relative)}]]
}

proc cdac::corner_model {corner} {
    return [mim_model [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models] $corner]
}

# Capacitance of a square unit of side um, area term plus 2*CJSW*(w+l).
proc cdac::unit_capacitance {model side} {
    return [expr {[dict get $model area] * $side * $side + 4.0 * [dict get $model perimeter] * $side}]
}

proc cdac::sigma_unit {model side} {
    return [expr {[dict get $model mismatch] / $side}]
}

# Conversion

# Differential top-plate step of each group, in V, for the group capacitors
# of the two sides (F) and each side's whole top-plate capacitance.
proc cdac::differential_steps {swing positive negative total_positive total_negative} {
    set steps {}
    foreach cp $positive cn $negative {
        lappend steps [expr {$swing * ($cp / $total_positive + $cn / $total_negative)}]
    }
    return $steps
}

# Every code's input intervals, found by splitting the input interval at
# each comparison threshold. Decision j compares the residue, input minus
# the moves so far, so its threshold is the sum of those moves. Returns a
# flat list of low, high and code, in rising input order.
proc cdac::intervals {steps weights low high} {
    variable leaves {}
    if {[llength $steps] != [llength $weights]} {
        error "cdac::intervals: [llength $steps] steps for [llength $weights] weights"
    }
    walk $steps $weights [llength $steps] $low $high 0 0.0 0
    return $leaves
}

# The arguments go by value and the leaves by their full name, which runs
# about three times faster in Tcl than namespace variables.
proc cdac::walk {steps weights depth low high j threshold sum} {
    if {$j == $depth} {
        # Last decision, worth half a unit
        if {$threshold <= $low} {
            lappend ::cdac::leaves $low $high [expr {$sum + 0.5}]
        } elseif {$threshold >= $high} {
            lappend ::cdac::leaves $low $high [expr {$sum - 0.5}]
        } else {
            lappend ::cdac::leaves $low $threshold [expr {$sum - 0.5}] $threshold $high [expr {$sum + 0.5}]
        }
        return
    }
    set step [lindex $steps $j]
    set weight [lindex $weights $j]
    incr j
    if {$threshold <= $low} {
        walk $steps $weights $depth $low $high $j [expr {$threshold + $step}] [expr {$sum + $weight}]
    } elseif {$threshold >= $high} {
        walk $steps $weights $depth $low $high $j [expr {$threshold - $step}] [expr {$sum - $weight}]
    } else {
        walk $steps $weights $depth $low $threshold $j [expr {$threshold - $step}] [expr {$sum - $weight}]
        walk $steps $weights $depth $threshold $high $j [expr {$threshold + $step}] [expr {$sum + $weight}]
    }
}

# Code density over the input range, DNL and INL in units of the average
# width of the codes inside the range, with an endpoint fit. The codes run
# from -(sum of weights + 0.5) to +(sum + 0.5) in steps of one, and a code
# that no input reaches keeps a width of 0.
proc cdac::linearity {leaves weights} {
    set top [expr {[tcl::mathop::+ {*}$weights] + 0.5}]
    set count [expr {int(2 * $top) + 1}]
    set widths [lrepeat $count 0.0]
    foreach {low high code} $leaves {
        set index [expr {int($code + $top)}]
        lset widths $index [expr {[lindex $widths $index] + $high - $low}]
    }

    # The codes at the two ends of the range are cut by it
    set first [expr {int([lindex $leaves 2] + $top)}]
    set last [expr {int([lindex $leaves end] + $top)}]
    if {$last - $first < 3} {
        error "cdac::linearity: the input range holds fewer than two whole codes"
    }
    set inner [lrange $widths $first+1 $last-1]

    # Sum of the inner widths as the whole range less the rest, since
    # summing two thousand widths costs more than the rest of this procedure
    set outside 0.0
    foreach width [concat [lrange $widths 0 $first] [lrange $widths $last end]] {
        set outside [expr {$outside + $width}]
    }
    set range [expr {[lindex $leaves end-1] - [lindex $leaves 0]}]
    set average [expr {($range - $outside) / [llength $inner]}]

    set dnls [lmap width $inner {expr {$width / $average - 1.0}}]
    set inl 0.0
    set inls [lmap dnl $dnls {set inl [expr {$inl + $dnl}]}]
    set sorted [lsort -real $dnls]
    set dnl [worst [lindex $sorted end] [lindex $sorted 0]]
    set sorted [lsort -real $inls]
    set inl [worst [lindex $sorted end] [lindex $sorted 0]]

    # DNL of the code just above the first threshold, the 512 transition
    set middle [expr {int(0.5 + $top)}]
    if {$middle > $first && $middle < $last} {
        set middle [lindex $dnls [expr {$middle - $first - 1}]]
    } else {
        set middle ""
    }
    return [dict create dnl $dnl inl $inl average $average \
        first [expr {$first - $top}] last [expr {$last - $top}] \
        clipped [expr {$first == 0 || $last == $count - 1}] \
        middle $middle dnls $dnls]
}

# The value of larger magnitude, with its sign
proc cdac::worst {a b} {
    if {abs($b) > abs($a)} {
        return $b
    }
    return $a
}

proc cdac::passes {result} {
    expr {abs([dict get $result dnl]) <= 0.5 && abs([dict get $result inl]) <= 1.0 && ![dict get $result clipped]}
}

# Monte Carlo

# Pairs of standard normal numbers by Box-Muller from Tcl's own generator,
# which srand seeds.
proc cdac::normals {count} {
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {6.283185307179586 * rand()}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 $count-1]
}

# One side's group capacitors (F) and its whole top-plate capacitance. A
# group of n units is drawn as one normal number with sigma sqrt(n) times a
# unit's, which has the distribution of n units drawn one by one at a
# hundredth of the cost. Each moving group also carries the feed coupling
# of the layout.
proc cdac::side {weights terminal unit sigma feed parasitic draws} {
    set capacitors {}
    foreach weight $weights z [lrange $draws 0 end-1] {
        lappend capacitors [expr {$unit * ($weight + $sigma * sqrt($weight) * $z) + $feed}]
    }
    set total [expr {[tcl::mathop::+ {*}$capacitors] + $parasitic \
        + $unit * ($terminal + $sigma * sqrt($terminal) * [lindex $draws end])}]
    return [list $capacitors $total]
}

# Yield per run for one unit side. Sample i is drawn from seed + i, so
# every side sees the same mismatch pattern scaled by its own sigma. The
# run stops as soon as the target can no longer be met.
proc cdac::yield {design side samples seed target} {
    variable nominal
    dict with design {}
    set unit [unit_capacitance $model $side]
    set sigma [sigma_unit $model $side]
    set parasitic [expr {$share / (1.0 - $share) * $unit * ([tcl::mathop::+ {*}$weights] + $terminal)}]
    set allowed [expr {int(floor((1.0 - $target) * $samples + 1e-9))}]
    set count [expr {[llength $weights] + 1}]

    set failures 0
    set middles {}
    for {set i 0} {$i < $samples} {incr i} {
        expr {srand($seed + $i)}
        lassign [side $weights $terminal $unit $sigma $feed $parasitic [normals $count]] positive total_positive
        lassign [side $weights $terminal $unit $sigma $feed $parasitic [normals $count]] negative total_negative
        set steps [differential_steps $swing $positive $negative $total_positive $total_negative]
        set result [linearity [intervals $steps $nominal -$range $range] $nominal]
        lappend middles [dict get $result middle]
        if {![passes $result]} {
            incr failures
            if {$failures > $allowed} {
                incr i
                break
            }
        }
    }
    return [dict create side $side unit $unit sigma $sigma parasitic $parasitic \
        samples $i failures $failures yield [expr {1.0 - double($failures) / $i}] \
        complete [expr {$i == $samples && $failures <= $allowed}] middles $middles]
}

# The first side, smallest first, whose Monte Carlo meets the target.
# Returns its result and a note of each side tried.
proc cdac::pick {sides evaluate samples seed target} {
    set tried {}
    foreach side [lsort -real $sides] {
        set result [{*}$evaluate $side $samples $seed $target]
        lappend tried [format "%.2f um %d of %d" $side [dict get $result failures] [dict get $result samples]]
        if {[dict get $result complete]} {
            return [list $result $tried]
        }
    }
    error "cdac: no unit side on the grid reaches a yield of $target, failing samples: [join $tried {, }]"
}

proc cdac::agree {deviation thesis factor} {
    if {$deviation <= 0 || $thesis <= 0} {
        error "cdac: sigma(DNL) of $deviation LSB from the Monte Carlo and $thesis LSB from the thesis can't be compared"
    }
    set ratio [expr {max($deviation / $thesis, $thesis / $deviation)}]
    if {$ratio > $factor} {
        error "cdac: the Monte Carlo sigma(DNL) of $deviation LSB at the 512 transition is [format %.2f $ratio] times the thesis' $thesis LSB, more than $factor"
    }
    return $ratio
}

proc cdac::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "cdac::deviation: needs two values or more, got $count"
    }
    set mean [expr {double([tcl::mathop::+ {*}$values]) / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# sigma(DNL) = 2^((N-1)/2) sigma_u, with 2^(N-1) the largest group
# ("Low Power SAR ADC Designs for Sensing Applications", section 3.3.2)
proc cdac::thesis_sigma_dnl {bits sigma} {
    return [expr {2.0 ** (($bits - 1) / 2.0) * $sigma}]
}

# Noise and settling

proc cdac::ktc {capacitance celsius} {
    if {$capacitance <= 0} {
        error "cdac::ktc: capacitance $capacitance is not positive"
    }
    return [expr {sqrt(1.380649e-23 * ($celsius + 273.15) / $capacitance)}]
}

# Fingers of one switch that move a group of capacitance group into a top
# plate of total capacitance total, to within a quarter LSB of the
# differential step in time. The group's charge flows through its capacitor
# in series with the rest of the top plate.
proc cdac::fingers {resistance group total swing lsb time margin} {
    if {$resistance <= 0 || $group <= 0 || $group >= $total || $time <= 0} {
        error "cdac::fingers: needs 0 < group < total and a positive resistance and time, got $resistance, $group, $total, $time"
    }
    set series [expr {$group * ($total - $group) / $total}]
    set constants [expr {log(max(1.0, 2.0 * $swing * $group / $total / ($lsb / 4.0)))}]
    if {$constants == 0} {
        return 1
    }
    set limit [expr {$time / ($margin * $constants * $series)}]
    return [expr {max(1, int(ceil($resistance / $limit)))}]
}

# Fingers that hold a parked group's plate to its rail with a time constant
# of at most tau. The plate sees the top plate's step through its own
# capacitance, so the group's whole capacitance counts here.
proc cdac::parking_fingers {resistance group tau} {
    if {$resistance <= 0 || $group <= 0 || $tau <= 0} {
        error "cdac::parking_fingers: needs a positive resistance, capacitance and time constant, got $resistance, $group, $tau"
    }
    return [expr {max(1, int(ceil($resistance * $group / $tau)))}]
}

# Settling time of one group, from the same series capacitance
proc cdac::settling_time {resistance group total swing lsb} {
    set series [expr {$group * ($total - $group) / $total}]
    return [expr {$resistance * $series * log(max(1.0, 2.0 * $swing * $group / $total / ($lsb / 4.0)))}]
}

# Device characterisation

# The thick-oxide NMOS holds a full 3.3 V gate swing from 0.6 um of length.
proc cdac::full_swing_length {name length} {
    if {![string is double -strict $length] || $length < 0.6} {
        error "cdac: $name = $length um, an NMOS whose gate swings the full supply needs L of at least 0.6 um"
    }
    return $length
}

proc cdac::device {name drain gate source bulk kind width length} {
    return "X$name $drain $gate $source $bulk sg13_hv_$kind w=${width}u l=${length}u ng=1"
}

# Unit capacitance from a 1 MHz AC current, and per finger the on
# resistance at 10 mV across it and the gate charge of a full swing.
proc cdac::characterise {corner side vdd vcm fingers} {
    set lines [list "* cdac characterisation at $corner" [spice::models $corner] \
        "VDD vdd 0 $vdd" "VCM vcm 0 $vcm" "VCMD vcmd 0 [expr {$vcm + 0.01}]" \
        "VON on 0 $vdd" "VOFF off 0 0" \
        "VC cap 0 dc 0 ac 1" "XC cap 0 cap_cmim w=${side}u l=${side}u"]
    set measures {}
    set prints {}

    # On resistance
    dict with fingers {}
    lappend lines "VRN rn 0 0.01" [device rn rn on 0 0 nmos {*}$vss] \
        "VRP rp 0 [expr {$vdd - 0.01}]" [device rp rp off vdd vdd pmos {*}$vref] \
        [device rtn vcmd on vcm 0 nmos {*}$vcm_n] [device rtp vcmd off vcm vdd pmos {*}$vcm_p]
    lappend prints "let ron_vss = 0.01 / abs(i(vrn))" "let ron_vref = 0.01 / abs(i(vrp))" \
        "let ron_vcm = 0.01 / abs(i(vcmd))"

    # Gate charge, stepped after 1 ns
    set index 0
    foreach {kind name} {nmos vss pmos vref nmos vcm_n pmos vcm_p nmos logic_n pmos logic_p} {
        incr index
        if {$kind eq "nmos"} {
            lappend lines "VG$index g$index 0 pwl(0 0 1n 0 2n $vdd)" [device q$index 0 g$index 0 0 nmos {*}[set $name]]
        } else {
            lappend lines "VG$index g$index 0 pwl(0 $vdd 1n $vdd 2n 0)" [device q$index vdd g$index vdd vdd pmos {*}[set $name]]
        }
        lappend measures "meas tran qg_$name integ i(vg$index) from=0 to=10n"
    }

    lappend lines ".control" "set num_threads=1" "op" {*}$prints \
        "print ron_vss ron_vref ron_vcm" \
        "ac lin 1 1meg 1meg" "let unit = abs(imag(i(vc))) / (2 * 3.141592653589793 * 1e6)" "print unit" \
        "tran 10p 10n" {*}$measures "print qg_vss qg_vref qg_vcm_n qg_vcm_p qg_logic_n qg_logic_p" \
        ".endc" ".end"
    set figures [spice::run cdac_$corner [join $lines \n] \
        {ron_vss ron_vref ron_vcm unit qg_vss qg_vref qg_vcm_n qg_vcm_p qg_logic_n qg_logic_p}]
    dict for {name value} $figures {
        dict set figures $name [expr {abs($value)}]
    }
    return $figures
}

# VDD charge of one group's decode over a conversion, from the gate charge
# of what each node drives. A node charges once a conversion: the EN
# inverter's output and its buffer always, and one of the two switch gates,
# so the two gates count half each.
proc cdac::drive_charge {figures vref_count vss_count vcm_count off_count} {
    set logic [expr {[dict get $figures qg_logic_n] + [dict get $figures qg_logic_p]}]
    set enable_bar [expr {$vcm_count * [dict get $figures qg_vcm_n] + (1 + $off_count) * $logic}]
    set enable [expr {$vcm_count * [dict get $figures qg_vcm_p]}]
    set switches [expr {($vref_count * [dict get $figures qg_vref] + $vss_count * [dict get $figures qg_vss]) / 2.0}]
    return [expr {$enable_bar + $enable + $switches}]
}

# Sizes

proc cdac::run {} {
    variable nominal
    variable groups

    # Weight list of both arrays
    sizing::input cdac_g10 512 units "weight of the MSB group"
    sizing::input cdac_g9 256 units "binary group"
    sizing::input cdac_g8 128 units "binary group"
    sizing::input cdac_g7 64 units "binary group"
    sizing::input cdac_g6 64 units "redundant second 64, which recovers a wrong early decision"
    sizing::input cdac_g5 32 units "binary group"
    sizing::input cdac_g4 16 units "binary group"
    sizing::input cdac_g3 8 units "binary group"
    sizing::input cdac_g2 4 units "binary group"
    sizing::input cdac_g1 2 units "binary group"
    sizing::input cdac_g0 1 units "smallest group"
    sizing::input cdac_term 1 units "terminating unit, its bottom plate held at VCM"
    set weights [weights [lmap group $groups {sizing::value cdac_g$group}]]
    set terminal [units [sizing::value cdac_term]]
    set units [expr {[tcl::mathop::+ {*}$weights] + $terminal}]
    if {[sizing::value decisions] != [llength $nominal] + 1} {
        error "cdac: [sizing::value decisions] decisions, the arrays need [expr {[llength $nominal] + 1}]"
    }

    # Inputs of the Monte Carlo
    sizing::input cdac_cpar_share 0.03 share "top-plate parasitic of switch junctions, comparator gates and the mesh, as a share of Ct, a third of the 9% at which the 6.0 V input stops fitting"
    sizing::input cdac_feed 0.4e-15 F "coupling of each group's bottom-plate feed to the top plate that the layout may add"
    sizing::input cdac_mc_samples 1000 count "Monte Carlo samples per unit side"
    sizing::input cdac_mc_seed 1 count "seed of the first sample, the others follow it"
    sizing::input cdac_mc_yield 0.99 share "yield per run that the unit must reach, so that 38 of 40 runs pass nearly always"
    sizing::input cdac_side_min 2.0 um "smallest cap_cmim side that the kit draws"
    sizing::input cdac_side_max 4.0 um "largest side tried, where the two arrays reach about 0.07 mm2"
    sizing::input cdac_side_step 0.1 um "pitch of the grid of sides"
    sizing::input cdac_thesis_factor 1.25 ratio "largest ratio between the Monte Carlo and thesis sigma(DNL), see the check below"

    set vref [sizing::value vref]
    set vcm [sizing::value vcm]
    set swing [expr {$vref - $vcm}]
    if {abs($swing - $vcm) > 1e-3} {
        error "cdac: VCM of $vcm V is not half of VREF, $vref V, which the merged switching needs"
    }
    set range [expr {[sizing::value vin_high] - [sizing::value vin_low]}]
    set lsb [sizing::value lsb]
    set share [sizing::value cdac_cpar_share]
    if {$share < 0 || $share >= 0.09} {
        error "cdac: a top-plate parasitic of [expr {100 * $share}]% of Ct leaves no room for the 6.0 V input"
    }

    # MIM model of the kit
    set model [corner_model tt]
    set slow [corner_model ss]

    # Unit side from the grid
    set design [dict create model $model weights $weights terminal $terminal share $share \
        feed [sizing::value cdac_feed] swing $swing range $range]
    set samples [expr {int([sizing::value cdac_mc_samples])}]
    set seed [expr {int([sizing::value cdac_mc_seed])}]
    set target [sizing::value cdac_mc_yield]
    if {$samples < 1000} {
        error "cdac: $samples Monte Carlo samples, at least 1000 are needed"
    }
    set step [sizing::value cdac_side_step]
    set last [expr {int(round(([sizing::value cdac_side_max] - [sizing::value cdac_side_min]) / $step))}]
    set sides {}
    for {set k 0} {$k <= $last} {incr k} {
        lappend sides [expr {round(([sizing::value cdac_side_min] + $k * $step) * 1000) / 1000.0}]
    }
    lassign [pick $sides [list cdac::yield $design] $samples $seed $target] chosen tried
    foreach name {side unit sigma parasitic yield middles} {
        set $name [dict get $chosen $name]
    }
    set ct [expr {$units * $unit + $parasitic}]
    set run "$samples samples from seed $seed"
    sizing::size cu_side $side um "smallest side of the grid with a yield per run of at least $target in $run (failing: [join $tried {, }])"
    sizing::size cu_c $unit F [format "cap_cmim of side cu_side at tt, CJ = %.3g F/um2 and CJSW = %.3g F/um of cmim_core in the kit's capacitors_mod.lib" \
        [dict get $model area] [dict get $model perimeter]]
    sizing::size cu_sigma $sigma share [format "unit mismatch, agauss(1, %g, 1) scaled by 1/sqrt(l*w*1e12) in the kit's capacitors_mod_mismatch.lib" \
        [dict get $model mismatch]]
    sizing::size cdac_cpar $parasitic F "cdac_cpar_share of Ct"
    sizing::size cdac_ct $ct F "top-plate total of one side, $units units and cdac_cpar"
    sizing::size cdac_yield $yield share "share of the $run with |DNL| <= 0.5 LSB, |INL| <= 1 LSB and no clipping, with cdac_feed on every group"

    # Check against the thesis
    set bits [expr {int(round(log([lindex $nominal 0]) / log(2))) + 1}]
    lassign [deviation $middles] mean deviation
    set thesis [thesis_sigma_dnl $bits $sigma]
    sizing::size cdac_dnl_mid_mean $mean LSB "mean DNL of the code above the 512 transition in the $run, the feed coupling's share"
    sizing::size cdac_dnl_mid_sigma $deviation LSB "sigma of the DNL of the code above the 512 transition in the $run"
    sizing::size cdac_dnl_sigma_thesis $thesis LSB "2^((N-1)/2) sigma_u with N = $bits (\"Low Power SAR ADC Designs for Sensing Applications\", section 3.3.2)"

    # The code above the 512 transition spans all 1087 moving units of each
    # array, and the two arrays' errors average, so the model expects
    # sqrt(1087/2) = 23.3 sigma_u against the thesis' 22.6 sigma_u. 1000
    # samples estimate a sigma to 2.2%, so 1.25 leaves room for both and
    # still catches a lost factor of sqrt(2), one array drawn alone.
    agree $deviation $thesis [sizing::value cdac_thesis_factor]

    # kT/C at the hottest corner
    sizing::size cdac_ktc_v [ktc $ct [sizing::value hot]] V "sqrt(kT/Ct) of one side at [sizing::value hot] C"

    # Fingers of the switches and the decode
    sizing::input cdac_vss_w 1.0 um "finger of the VSS switch, the drawn hvn_1p0x0p6 leaf"
    sizing::input cdac_vss_l 0.6 um "its gate swings the full supply, so L is at least 0.6 um"
    sizing::input cdac_vref_w 2.0 um "finger of the VREF switch, the drawn hvp_2p0x0p5 leaf"
    sizing::input cdac_vref_l 0.5 um "PMOS, no length rule beyond the kit's"
    sizing::input cdac_vcm_w 1.0 um "finger of both VCM transmission-gate devices, the drawn 1.0/0.6 leaves"
    sizing::input cdac_vcm_l 0.6 um "the NMOS gate swings the full supply"
    sizing::input cdac_logic_w 1.0 um "finger of the decode gates, which drive a few fingers only"
    sizing::input cdac_logic_l 0.6 um "every decode NMOS gate swings the full supply"
    sizing::input cdac_settle_margin 1.5 ratio "on resistance rises by up to half across the 1.65 V swing, and the decode takes a little of t_dac"
    sizing::input cdac_park_tau 0.5e-9 s "Ron C of a parked group on its VREF or VSS switch at ss, short beside the moving plate's edge, so that the top plate's step drags the parked plate only a little past its rail"
    sizing::input cdac_fanout 4 ratio "switch fingers per finger of the decode devices that turn them off, which must beat the VCM gate's opening at the reset"
    sizing::input cdac_edge_l 20 um "length of the always-on device in series with the decode that turns a VREF or VSS switch on, which slows the moving plate's edge to tens of ns while the switch still settles in t_dac"

    foreach name {cdac_vss_l cdac_vcm_l cdac_logic_l cdac_edge_l} {
        full_swing_length $name [sizing::value $name]
    }
    set fingers [dict create \
        vss [list [sizing::value cdac_vss_w] [sizing::value cdac_vss_l]] \
        vref [list [sizing::value cdac_vref_w] [sizing::value cdac_vref_l]] \
        vcm_n [list [sizing::value cdac_vcm_w] [sizing::value cdac_vcm_l]] \
        vcm_p [list [sizing::value cdac_vcm_w] [sizing::value cdac_vcm_l]] \
        logic_n [list [sizing::value cdac_logic_w] [sizing::value cdac_logic_l]] \
        logic_p [list [sizing::value cdac_logic_w] [sizing::value cdac_logic_l]]]
    set vdd [sizing::value vdd]
    set typical [characterise tt $side $vdd $vcm $fingers]
    set worst [characterise ss $side $vdd $vcm $fingers]

    # The kit's own unit capacitance must match the model read above
    foreach {figures corner_model corner} [list $typical $model tt $worst $slow ss] {
        set expected [unit_capacitance $corner_model $side]
        if {abs([dict get $figures unit] / $expected - 1) > 0.005} {
            error "cdac: ngspice gives a unit of [dict get $figures unit] F at $corner, the MIM model read from the kit gives $expected F"
        }
    }

    foreach name {vss vref vcm} {
        sizing::size cdac_ron_$name [dict get $worst ron_$name] ohm "one finger at ss and [spice::temperature ss] C, 10 mV across, from ngspice"
    }
    set slow_unit [dict get $worst unit]
    set slow_total [expr {$ct * $slow_unit / $unit}]
    set time [sizing::value t_dac]
    set margin [sizing::value cdac_settle_margin]
    set drive 0.0
    foreach group $groups weight $weights {
        set capacitance [expr {$weight * $slow_unit}]
        set counts {}
        foreach name {vref vss} {
            set settle [fingers [dict get $worst ron_$name] $capacitance $slow_total $swing $lsb $time $margin]
            set park [parking_fingers [dict get $worst ron_$name] $capacitance [sizing::value cdac_park_tau]]
            sizing::size cdac_${name}_nf$group [expr {max($settle, $park)}] count "the larger of $settle fingers that settle the $weight-unit group in t_dac and $park that park it within cdac_park_tau, at ss"
            lappend counts [sizing::value cdac_${name}_nf$group]
        }
        set count [fingers [dict get $worst ron_vcm] $capacitance $slow_total $swing $lsb $time $margin]
        sizing::size cdac_vcm_nf$group $count count "Ron C of the $weight-unit group into Ct at ss, to a quarter LSB in t_dac with cdac_settle_margin"
        lappend counts $count
        set off [expr {int(ceil(double(max([lindex $counts 0], [lindex $counts 1])) / [sizing::value cdac_fanout]))}]
        sizing::size cdac_off_nf$group $off count "fingers of each decode device that turns the group's VREF or VSS switch off, cdac_fanout switch fingers each"
        lassign $counts count_vref count_vss count_vcm
        set drive [expr {$drive + [drive_charge $typical $count_vref $count_vss $count_vcm $off]}]
        if {$group == [lindex $groups 0]} {
            foreach name {vref vss vcm} count $counts {
                sizing::size cdac_settle_$name [expr {[settling_time [dict get $worst ron_$name] $capacitance $slow_total $swing $lsb] / $count}] s \
                    "Ron C of the $weight-unit group on its $name switch at ss, to a quarter LSB"
            }
        }
    }
    sizing::size cdac_q_drive $drive C "VDD charge of one array's decode in a conversion, from each node's gate charge at tt"
}
