source [file join [file dirname [file dirname [file normalize [info script]]]] benches spectrum.tcl]

namespace eval bootstrap {
    variable corners {tt ss ff}
}

# Checked arguments

proc bootstrap::number {name value {least ""}} {
    if {![string is double -strict $value]} {
        error "bootstrap: $name = \"$value\" is not a number"
    }
    if {$least eq "positive" && $value <= 0} {
        error "bootstrap: $name = $value must be above zero"
    }
    return $value
}

# Gate drive of the bootstrapped switch ("Low Power SAR ADC Designs for
# Sensing Applications", sections 2.2.1 and 6.2). The plate charged to VDD
# shares its charge with Cpar, so the drive falls as the input rises.

proc bootstrap::ratio {cb cpar} {
    number cb $cb positive
    number cpar $cpar
    if {$cpar < 0} {
        error "bootstrap: cpar = $cpar is negative"
    }
    return [expr {$cb / ($cb + $cpar)}]
}

proc bootstrap::gate_drive {k vdd vin} {
    number k $k
    number vdd $vdd positive
    number vin $vin
    if {$k <= 0 || $k > 1} {
        error "bootstrap: k = $k lies outside 0 to 1"
    }
    return [expr {$k * $vdd - (1.0 - $k) * $vin}]
}

# Switch equations

proc bootstrap::tracking_error {omega ron ct} {
    foreach name {omega ron ct} {
        number $name [set $name] positive
    }
    return [expr {$omega * $ron * $ct}]
}

# Half of the channel charge leaves towards the held side. Below threshold
# there is no channel to inject.
proc bootstrap::injected_charge {w l cox vgs vt} {
    foreach name {w l cox} {
        number $name [set $name] positive
    }
    number vgs $vgs
    number vt $vt
    return [expr {$w * $l * $cox * max(0.0, $vgs - $vt) / 2.0}]
}

# Interpolation

proc bootstrap::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "bootstrap::interpolate: needs two or more points, got [llength $xs] x and [llength $ys] y"
    }
    set index 0
    while {$index < $count - 2 && $x > [lindex $xs [expr {$index + 1}]]} {
        incr index
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs [expr {$index + 1}]]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys [expr {$index + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Conductance of one finger at an input and a gate drive, from the grid of
# the characterisation. A drive below the grid takes its lowest row, where
# the finger is already off.
proc bootstrap::finger_conductance {device vin vgs} {
    set drives [dict get $device vgs]
    set vgs [expr {max($vgs, [lindex $drives 0])}]
    if {$vgs > [lindex $drives end]} {
        error "bootstrap: gate drive $vgs V lies above the characterised grid"
    }
    set column {}
    foreach row [dict get $device conductance] {
        lappend column [interpolate $drives $row $vgs]
    }
    return [interpolate [dict get $device vin] $column $vin]
}

proc bootstrap::ron {device vin vgs fingers} {
    set conductance [expr {$fingers * [finger_conductance $device $vin $vgs]}]
    if {$conductance <= 0} {
        error "bootstrap: the switch does not conduct at $vin V with $vgs V of drive"
    }
    return [expr {1.0 / $conductance}]
}

# THD of a coherently sampled tone, from the thd bench's own measurement
proc bootstrap::thd {samples bin harmonics} {
    return [dict get [spectrum::thd $samples $bin $harmonics] thd_dbc]
}

# Held samples of one side. The top plate tracks through a single pole whose
# time constant follows the input at the moment SAMPLE falls, starts each
# track from the previous held value, and loses the injected charge when the
# switch opens. The hold itself is taken as ideal. time_constant and
# injection are command prefixes that take the input voltage.
proc bootstrap::held_samples {wave time_constant injection ct} {
    dict with wave {}
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set period [expr {1.0 / $fs}]
    set held $vcm
    set result {}
    for {set n 0} {$n < $dropped + $count} {incr n} {
        set start [expr {$n * $period}]
        set end [expr {$start + $t_track}]
        set vin [expr {$vcm + $amplitude * sin($omega * $end + $phase)}]
        set tau [{*}$time_constant $vin]
        set gain [expr {1.0 / sqrt(1.0 + ($omega * $tau) ** 2)}]
        set lag [expr {atan($omega * $tau)}]
        set settle [expr {$t_track / $tau > 700 ? 0.0 : exp(-$t_track / $tau)}]
        set tracked_start [expr {$vcm + $amplitude * $gain * sin($omega * $start + $phase - $lag)}]
        set tracked_end [expr {$vcm + $amplitude * $gain * sin($omega * $end + $phase - $lag)}]
        set output [expr {$tracked_end + ($held - $tracked_start) * $settle}]
        set held [expr {$output - [{*}$injection $vin] / $ct}]
        if {$n >= $dropped} {
            lappend result $held
        }
    }
    return $result
}

# The differential held sample: both switches, the negative side driven with
# the opposite sine.
proc bootstrap::differential_thd {wave time_constant injection ct bin harmonics} {
    set positive [held_samples $wave $time_constant $injection $ct]
    dict set wave amplitude [expr {-[dict get $wave amplitude]}]
    set negative [held_samples $wave $time_constant $injection $ct]
    set difference {}
    foreach p $positive q $negative {
        lappend difference [expr {$p - $q}]
    }
    return [thd $difference $bin $harmonics]
}

# Kit capacitor model

# Area and edge capacitance of cap_cmim in F/um^2 and F/um at a corner, as
# the DAC part reads them from the kit.
proc bootstrap::mim_capacitance {corner} {
    set model [cdac::corner_model $corner]
    return [list [dict get $model area] [dict get $model perimeter]]
}

# Capacitance of a square plate of side metres at a corner.
proc bootstrap::plate_capacitance {corner side} {
    number side $side positive
    return [cdac::unit_capacitance [cdac::corner_model $corner] [expr {$side * 1e6}]]
}

# Characterisation of one switch finger

proc bootstrap::switch_deck {corner vdd width length vins drives} {
    set lines [list "bootstrap switch finger, corner $corner" [spice::models $corner] \
        "Vin vin 0 dc [lindex $vins 0]"]
    set index 0
    foreach drive $drives {
        lappend lines "Vg$index g$index vin dc $drive" \
            "Xf$index vin g$index vin 0 sg13_hv_nmos w=$width l=$length ng=1"
        incr index
    }
    lappend lines "Vgr gr vin dc $vdd" \
        "Xref vin gr vin 0 sg13_hv_nmos w=$width l=$length ng=1"

    set device "@n.xref.nsg13_hv_nmos"
    set saves [list "$device\[vth\]" "$device\[cgg\]" "$device\[cgsol\]" "$device\[cgdol\]"]
    for {set j 0} {$j < [llength $drives]} {incr j} {
        lappend saves "@n.xf$j.nsg13_hv_nmos\[gds\]"
    }
    set step [expr {([lindex $vins end] - [lindex $vins 0]) / ([llength $vins] - 1)}]
    lappend lines ".control" "set num_threads=1" "save vin [join $saves]" \
        "dc vin [lindex $vins 0] [expr {[lindex $vins end] + $step / 2}] $step" \
        "let points = length(v(vin))" \
        "let i = 0" \
        "while i < points" \
        "  let value = v(vin)\[i\]" \
        "  echo \"vin_\$&i = \$&value\"" \
        "  let value = $device\[vth\]\[i\]" \
        "  echo \"vt_\$&i = \$&value\"" \
        "  let value = $device\[cgg\]\[i\] - $device\[cgsol\]\[i\] - $device\[cgdol\]\[i\]" \
        "  echo \"cchannel_\$&i = \$&value\""
    for {set j 0} {$j < [llength $drives]} {incr j} {
        lappend lines "  let value = @n.xf$j.nsg13_hv_nmos\[gds\]\[i\]" \
            "  echo \"g_${j}_\$&i = \$&value\""
    }
    lappend lines "  let i = i + 1" "end" ".endc" ".end"
    return [join $lines \n]
}

proc bootstrap::characterise_switch {corner vdd width length vins drives} {
    set expected {}
    for {set i 0} {$i < [llength $vins]} {incr i} {
        lappend expected vin_$i vt_$i cchannel_$i
        for {set j 0} {$j < [llength $drives]} {incr j} {
            lappend expected g_${j}_$i
        }
    }
    set figures [spice::run bootstrap_switch_$corner \
        [switch_deck $corner $vdd $width $length $vins $drives] $expected]

    set inputs {}
    set thresholds {}
    set conductance {}
    for {set i 0} {$i < [llength $vins]} {incr i} {
        lappend inputs [dict get $figures vin_$i]
        lappend thresholds [dict get $figures vt_$i]
        set row {}
        for {set j 0} {$j < [llength $drives]} {incr j} {
            lappend row [dict get $figures g_${j}_$i]
        }
        lappend conductance $row
    }

    # Oxide capacitance per drawn area, from the intrinsic gate capacitance
    # in strong inversion at the lowest input
    set cox [expr {[dict get $figures cchannel_0] / ($width * $length)}]
    if {$cox <= 0} {
        error "bootstrap: the $corner finger shows no channel capacitance"
    }
    return [dict create vin $inputs vgs $drives conductance $conductance vt $thresholds cox $cox]
}

# Characterisation of the boosted plate
#
# Each device that touches the plate or the switch gate gets its own
# sources, which move it from its hold state (plate at VDD, gate, bottom and
# their kin at their hold levels) to its track state with the plate and the
# gate joined at V. Each path keeps the device from conducting between the
# boosted node and the rest, so the charge that the boosted sources deliver
# is the charge that Cb must give up. V then climbs a ladder and the charge
# is read at each rung.

proc bootstrap::pwl {points} {
    return "pwl([join $points])"
}

proc bootstrap::plate_deck {corner vdd length finger_width fingers vins ladders} {
    set w [dict map {device count} $fingers {expr {$count * $finger_width}}]
    set lines [list "bootstrap plate charge, corner $corner" [spice::models $corner]]

    # Charge meter check
    lappend lines "Vref ref 0 [pwl {0 0 110n 0 210n 1}]" "Cref ref 0 100f" \
        "Fref qref 0 Vref 1" "Cqref qref 0 1" "Rqref qref 0 1e12"

    set index 0
    foreach vin $vins ladder $ladders {
        set i $index
        set low [lindex $ladder 0]
        set high [lindex $ladder end]
        set rise [list 0 0 110n 0 210n $low 400n $low 1400n $high]
        set joined [list 0 $vdd 110n $vdd 210n $low 400n $low 1400n $high]
        set gate_first [list 0 0 10n 0 110n $vdd 210n $low 400n $low 1400n $high]
        lappend lines "Vin$i vin$i 0 dc $vin" \
            "Cq$i q$i 0 1" "Rq$i q$i 0 1e12"
        set boosted {}

        # Switch, gate only
        lappend lines "Vsw$i swg$i 0 [pwl $rise]" \
            "Xsw$i vin$i swg$i vin$i 0 sg13_hv_nmos w=[dict get $w switch] l=$length ng=[dict get $fingers switch]"
        lappend boosted Vsw$i

        # Input device, gate only
        lappend lines "Ving$i ing$i 0 [pwl $rise]" \
            "Vinb$i inb$i 0 [pwl [list 0 0 10n 0 110n $vin]]" \
            "Xin$i vin$i ing$i inb$i 0 sg13_hv_nmos w=[dict get $w input] l=$length ng=[dict get $fingers input]"
        lappend boosted Ving$i

        # Gate discharge, drain only, with its gate low while the gate and
        # the bottom move
        lappend lines "Vdid$i did$i 0 [pwl $rise]" \
            "Vdix$i dix$i 0 [pwl [list 0 $vdd 10n $vdd 110n 0 210n 0 310n $vin]]" \
            "Vdib$i dib$i 0 [pwl [list 0 0 110n 0 210n $vin]]" \
            "Xdi$i did$i dix$i dib$i 0 sg13_hv_nmos w=[dict get $w discharge] l=$length ng=[dict get $fingers discharge]"
        lappend boosted Vdid$i

        # Plate to gate, both sides and the well
        lappend lines "Vcop$i cop$i 0 [pwl $joined]" \
            "Vcog$i cog$i 0 [pwl $rise]" \
            "Vcox$i cox$i 0 [pwl [list 0 $vdd 10n $vdd 110n $vin]]" \
            "Xco$i cop$i cox$i cog$i cop$i sg13_hv_pmos w=[dict get $w connect] l=$length ng=[dict get $fingers connect]"
        lappend boosted Vcop$i Vcog$i

        # Plate charger, drain, well and gate, with the gate raised to VDD
        # before the plate moves. Its supply side follows the plate wherever
        # the plate sits below VDD, since it would conduct there.
        set supply [list 0 $vdd 110n $vdd 210n [expr {min($vdd, $low)}]]
        set time 400
        foreach v $ladder {
            lappend supply ${time}n [expr {min($vdd, $v)}]
            incr time 100
        }
        lappend lines "Vchs$i chs$i 0 [pwl $supply]" \
            "Vchp$i chp$i 0 [pwl $joined]" \
            "Vchg$i chg$i 0 [pwl $gate_first]" \
            "Xch$i chs$i chg$i chp$i chp$i sg13_hv_pmos w=[dict get $w charge] l=$length ng=[dict get $fingers charge]"
        lappend boosted Vchp$i Vchg$i

        foreach source $boosted {
            lappend lines "F$source q$i 0 $source 1"
        }
        incr index
    }

    lappend lines ".control" "set num_threads=1" "tran 1n 1400n" "linearize" \
        "let value = v(qref)\[210\] - v(qref)\[0\]" "echo \"qref = \$&value\""
    for {set i 0} {$i < [llength $vins]} {incr i} {
        for {set j 0} {$j < 11} {incr j} {
            lappend lines "let value = v(q$i)\[[expr {400 + 100 * $j}]\] - v(q$i)\[0\]" \
                "echo \"q_${i}_$j = \$&value\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The deck moves a 100 fF reference by 1 V, and its meter must read that
# within 0.1%.
proc bootstrap::check_meter {reading} {
    number reading $reading
    if {abs($reading - 100e-15) > 0.1e-15} {
        error "bootstrap: the charge meter reads $reading C on a 100 fF reference moved by 1 V"
    }
    return $reading
}

# Charge that the plate gives up, against V, at each input of the grid.
proc bootstrap::characterise_plate {corner vdd length finger_width fingers vins} {
    set ladders {}
    foreach vin $vins {
        set low [expr {max($vin + 0.05, $vdd / 2.0)}]
        set high [expr {$vin + $vdd}]
        set ladder {}
        for {set j 0} {$j < 11} {incr j} {
            lappend ladder [expr {$low + ($high - $low) * $j / 10.0}]
        }
        lappend ladders $ladder
    }
    set expected qref
    for {set i 0} {$i < [llength $vins]} {incr i} {
        for {set j 0} {$j < 11} {incr j} {
            lappend expected q_${i}_$j
        }
    }
    set figures [spice::run bootstrap_plate_$corner \
        [plate_deck $corner $vdd $length $finger_width $fingers $vins $ladders] $expected]

    check_meter [dict get $figures qref]
    set charges {}
    for {set i 0} {$i < [llength $vins]} {incr i} {
        set row {}
        for {set j 0} {$j < 11} {incr j} {
            lappend row [dict get $figures q_${i}_$j]
        }
        lappend charges $row
    }
    return [dict create vin $vins ladder $ladders charge $charges]
}

# Charge that the boosted node takes at V. Below the ladder, the node is
# taken as a fixed capacitance, the one of the lowest rung.
proc bootstrap::plate_charge {plate index v} {
    set ladder [lindex [dict get $plate ladder] $index]
    set charge [lindex [dict get $plate charge] $index]
    if {$v < [lindex $ladder 0]} {
        set devices [expr {$v * [lindex $charge 0] / [lindex $ladder 0]}]
    } else {
        set devices [interpolate $ladder $charge $v]
    }
    return [expr {$devices + [wiring_charge $plate $v]}]
}

# Charge that the extracted wiring takes. GATE's wiring starts from VSS in
# hold and PLATE's from VDD, and both end at the plate's track voltage.
proc bootstrap::wiring_charge {plate v} {
    if {![dict exists $plate wiring]} {
        return 0.0
    }
    lassign [dict get $plate wiring] gate_wiring plate_wiring vdd
    return [expr {$gate_wiring * $v + $plate_wiring * ($v - $vdd)}]
}

# Plate voltage in track at one grid input: the charge that Cb gives up,
# Cb·(VDD - VGS), equals the charge that the boosted node takes.
proc bootstrap::plate_voltage {plate index cb vdd} {
    set vin [lindex [dict get $plate vin] $index]
    set low 0.0
    set high [expr {$vin + $vdd}]
    for {set step 0} {$step < 60} {incr step} {
        set v [expr {($low + $high) / 2.0}]
        if {$cb * ($vdd + $vin - $v) > [plate_charge $plate $index $v]} {
            set low $v
        } else {
            set high $v
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Cpar, k and VGS at each grid input for one Cb.
proc bootstrap::drive_table {plate cb vdd} {
    set rows {}
    set index 0
    foreach vin [dict get $plate vin] {
        set v [plate_voltage $plate $index $cb $vdd]
        set charge [plate_charge $plate $index $v]
        set cpar [expr {$charge / $v}]
        set k [ratio $cb $cpar]
        set vgs [gate_drive $k $vdd $vin]
        if {abs($vgs - ($v - $vin)) > 1e-6} {
            error "bootstrap: the gate drive $vgs V disagrees with the plate at [expr {$v - $vin}] V over $vin V"
        }
        lappend rows [list $vin $cpar $k $vgs]
        incr index
    }
    return $rows
}

proc bootstrap::column {rows index} {
    return [lmap row $rows {lindex $row $index}]
}

# Corner model for the held sample: time constant and injected charge
# against the input.
proc bootstrap::corner_tau {device drives fingers ct vin} {
    set vgs [interpolate [column $drives 0] [column $drives 3] $vin]
    return [expr {[ron $device $vin $vgs $fingers] * $ct}]
}

proc bootstrap::corner_injection {device drives width length vin} {
    set vgs [interpolate [column $drives 0] [column $drives 3] $vin]
    set vt [interpolate [dict get $device vin] [dict get $device vt] $vin]
    return [injected_charge $width $length [dict get $device cox] $vgs $vt]
}

proc bootstrap::predict_thd {design corner cb} {
    set device [dict get $design device $corner]
    set plate [dict get $design plate $corner]
    set ct [dict get $design ct $corner]
    set fingers [dict get $design fingers]
    set drives [drive_table $plate $cb [dict get $design vdd]]
    set width [expr {$fingers * [dict get $design finger_width]}]
    return [differential_thd [dict get $design wave] \
        [list bootstrap::corner_tau $device $drives $fingers $ct] \
        [list bootstrap::corner_injection $device $drives $width [dict get $design length]] \
        $ct [dict get $design bin] [dict get $design harmonics]]
}

# Largest value of a dict, and its key.
proc bootstrap::worst {values} {
    if {[dict size $values] == 0} {
        error "bootstrap::worst: no values"
    }
    set key ""
    dict for {name value} $values {
        number $name $value
        if {$key eq "" || $value > [dict get $values $key]} {
            set key $name
        }
    }
    return [list [dict get $values $key] $key]
}

proc bootstrap::worst_thd {design side} {
    variable corners
    set values [dict create]
    foreach corner $corners {
        dict set values $corner [predict_thd $design $corner [plate_capacitance $corner $side]]
    }
    return [worst $values]
}

# Least step from low to high at which the command, given the side, returns
# no more than the target. The command must fall as the side grows.
proc bootstrap::least_side {low high step target command} {
    if {[{*}$command [expr {$high * $step}]] > $target} {
        error "bootstrap: no plate up to [format %.4g [expr {$high * $step * 1e6}]] um square meets $target dBc"
    }
    if {[{*}$command [expr {$low * $step}]] <= $target} {
        return [expr {$low * $step}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$command [expr {$middle * $step}]] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$high * $step}]
}

# Fingers of the switch: the least that the tracking error needs at every
# corner, which the injected charge must allow at every corner.
proc bootstrap::switch_fingers {needs allows} {
    lassign [worst $needs] need corner
    set least [dict get $allows [lindex [dict keys $allows] 0]]
    set tightest [lindex [dict keys $allows] 0]
    dict for {name value} $allows {
        number $name $value
        if {$value < $least} {
            set least $value
            set tightest $name
        }
    }
    if {$need > $least} {
        error "bootstrap: the tracking error needs $need fingers at $corner and the injected charge allows $least at $tightest"
    }
    return [list $need $least]
}

# Bend of a quantity over the input: its largest distance from the straight
# line through its ends. A part that is a straight line in the input gives,
# on the two sides, equal second harmonics that the differential sample
# cancels, so only the bend distorts.
proc bootstrap::bend {xs ys} {
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    set y0 [lindex $ys 0]
    set y1 [lindex $ys end]
    set largest 0.0
    foreach x $xs y $ys {
        set line [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        set largest [expr {max($largest, abs($y - $line))}]
    }
    return $largest
}

# Least fingers for which the bend of the tracking error ω·Ron·Ct over the
# input stays under the allowed distortion, at the gate drive k gives.
proc bootstrap::tracking_fingers {device k vdd vins omega ct allowed} {
    set errors {}
    set rons {}
    foreach vin $vins {
        set ron [ron $device $vin [gate_drive $k $vdd $vin] 1]
        lappend rons $ron
        lappend errors [tracking_error $omega $ron $ct]
    }
    return [list [expr {max(1, int(ceil([bend $vins $errors] / $allowed)))}] $rons]
}

# Most fingers for which the bend of the injected charge stays under the
# allowed error.
proc bootstrap::injection_fingers {device k vdd vins width length ct allowed} {
    set charges {}
    foreach vin $vins vt [dict get $device vt] {
        lappend charges [injected_charge $width $length [dict get $device cox] [gate_drive $k $vdd $vin] $vt]
    }
    set bent [bend $vins $charges]
    if {$bent <= 0} {
        error "bootstrap: the injected charge has no bend, which no characterised switch gives"
    }
    return [list [expr {int(floor($allowed * $ct / $bent))}] $charges]
}

# Design

# inputs holds vdd, vin_low, vin_high, fs, t_track, ct (top plate of one
# side at typical, F), limit and margin (dBc and dB), length, finger_width,
# k_design, cb_grid, the helper fingers, and bin, count and harmonics of the
# tone. gate_wiring and plate_wiring, the extracted wiring of GATE and PLATE
# in F, may be left out, and count as none.
proc bootstrap::design {inputs} {
    variable corners
    foreach name {vdd vin_low vin_high fs t_track ct limit margin length finger_width k_design cb_grid
            bin count harmonics input_fingers discharge_fingers connect_fingers charge_fingers} {
        if {![dict exists $inputs $name]} {
            error "bootstrap::design: no input $name"
        }
    }
    dict with inputs {}
    foreach name {vdd fs t_track ct length finger_width cb_grid} {
        number $name [set $name] positive
    }
    foreach name {vin_low vin_high limit margin k_design} {
        number $name [set $name]
    }
    if {$vin_high <= $vin_low} {
        error "bootstrap: the input range $vin_low V to $vin_high V is empty"
    }

    set vins {}
    for {set i 0} {$i <= 12} {incr i} {
        lappend vins [expr {$vin_low + ($vin_high - $vin_low) * $i / 12.0}]
    }
    set drives {}
    for {set j -4} {$j <= round($vdd * 10) + 1} {incr j} {
        lappend drives [expr {$j / 10.0}]
    }

    set target [expr {$limit - $margin}]
    set allowed [expr {10 ** ($target / 20.0)}]
    set amplitude [expr {($vin_high - $vin_low) / 2.0}]
    set frequency [expr {double($bin) / $count * $fs}]
    set omega [expr {2.0 * acos(-1) * $frequency}]

    # Device and top plate at each corner
    set typical [lindex [mim_capacitance tt] 0]
    foreach corner $corners {
        dict set result device $corner [characterise_switch $corner $vdd $finger_width $length $vins $drives]
        dict set result ct $corner [expr {$ct * [lindex [mim_capacitance $corner] 0] / $typical}]
    }

    # Switch fingers from the tracking error and the injected charge
    set needs [dict create]
    set allows [dict create]
    foreach corner $corners {
        set device [dict get $result device $corner]
        set ct_corner [dict get $result ct $corner]
        lassign [tracking_fingers $device $k_design $vdd $vins $omega $ct_corner $allowed] fingers rons
        dict set needs $corner $fingers
        dict set result ron_finger $corner $rons
        lassign [injection_fingers $device $k_design $vdd $vins $finger_width $length $ct_corner \
            [expr {$allowed * $amplitude}]] fingers charges
        dict set allows $corner $fingers
    }
    lassign [switch_fingers $needs $allows] least most
    dict set result fingers $least
    dict set result fingers_most $most

    # Boosted plate at each corner
    set helpers [dict create switch $least input $input_fingers \
        discharge $discharge_fingers connect $connect_fingers charge $charge_fingers]
    set gate_wiring [expr {[dict exists $inputs gate_wiring] ? [dict get $inputs gate_wiring] : 0.0}]
    set plate_wiring [expr {[dict exists $inputs plate_wiring] ? [dict get $inputs plate_wiring] : 0.0}]
    number gate_wiring $gate_wiring
    number plate_wiring $plate_wiring
    foreach corner $corners {
        set plate [characterise_plate $corner $vdd $length $finger_width $helpers $vins]
        dict set plate wiring [list $gate_wiring $plate_wiring $vdd]
        dict set result plate $corner $plate
    }

    dict set result vdd $vdd
    dict set result finger_width $finger_width
    dict set result length $length
    dict set result bin $bin
    dict set result harmonics $harmonics
    dict set result target $target
    dict set result wave [dict create vcm [expr {($vin_low + $vin_high) / 2.0}] amplitude $amplitude \
        frequency $frequency fs $fs t_track $t_track phase 0.0 count $count dropped 1]

    # Least plate on the drawing grid that meets the target at every corner,
    # within the kit's largest MIM (MIM.g, 5625 um^2). We check all three
    # rather than ss 125 C alone, since the capacitor corners move Cb with
    # them, and a wider switch makes the small Cb of ff bind.
    set side [least_side [expr {int(ceil(1.14e-6 / $cb_grid))}] [expr {int(floor(75e-6 / $cb_grid))}] \
        $cb_grid $target [list apply {{design side} {lindex [bootstrap::worst_thd $design $side] 0}} $result]]
    dict set result side $side
    dict set result cb [plate_capacitance tt $side]
    dict set result binding [lindex [worst_thd $result $side] 1]

    # Predictions, with the quarter plate drawn at half the side
    foreach corner $corners {
        dict set result thd nominal $corner [predict_thd $result $corner [plate_capacitance $corner $side]]
        dict set result thd quarter $corner [predict_thd $result $corner [plate_capacitance $corner [expr {$side / 2.0}]]]
        dict set result drives $corner [drive_table [dict get $result plate $corner] [plate_capacitance $corner $side] $vdd]
    }
    return $result
}

# Charge that one switch draws from VDD in a conversion: the plate's loss to
# its parasitics, averaged over the sine, and the gates that the sample
# phases swing.
proc bootstrap::charge_per_conversion {result corner gate_fingers} {
    set plate [dict get $result plate $corner]
    set vdd [dict get $result vdd]
    set cb [plate_capacitance $corner [dict get $result side]]
    set rows [drive_table $plate $cb $vdd]
    dict with result wave {}
    set total 0.0
    for {set n 0} {$n < $count} {incr n} {
        set vin [expr {$vcm + $amplitude * sin(2.0 * acos(-1) * $frequency * ($n / $fs + $t_track))}]
        set vgs [interpolate [column $rows 0] [column $rows 3] $vin]
        set total [expr {$total + $cb * ($vdd - $vgs)}]
    }
    set gates [expr {$gate_fingers * [dict get $result finger_width] * [dict get $result length]
        * [dict get $result device $corner cox] * $vdd}]
    return [expr {$total / $count + $gates}]
}

proc bootstrap::run {} {
    set inputs [dict create]
    foreach name {vdd vin_low vin_high fs t_track} {
        dict set inputs $name [sizing::value $name]
    }
    dict set inputs ct [number cdac_ct [sizing::value cdac_ct] positive]
    dict set inputs limit [sizing::limit thd max]

    dict set inputs margin [sizing::input bs_thd_margin 12 dB \
        "THD headroom at the worst corner, the plan's -80 dBc budget, for what the held-sample model leaves out (sampling-instant skew, clock feedthrough, wiring on the plate)"]
    dict set inputs k_design [sizing::input bs_k_design 0.85 ratio \
        "gate-drive ratio the switch width is sized at, before Cb is trimmed to the THD row"]
    dict set inputs length [sizing::input bs_length 0.6e-6 m \
        "least length at which sg13_hv_nmos holds 3.3 V of gate oxide, for gates that swing the full supply"]
    dict set inputs finger_width [sizing::input bs_finger_width 1.0e-6 m \
        "finger of the hvn_1p0x0p6 and hvp_1p0x0p6 leaves"]
    dict set inputs cb_grid [sizing::input bs_cb_grid 0.05e-6 m "drawing step of the plate's side"]
    dict set inputs bin 31
    dict set inputs count 64
    dict set inputs harmonics {2 3 4 5 6 7 8 9}

    set reasons {
        input      {1 "lifts the plate's bottom to the input, and loses to the bottom reset in hold"}
        refill     {2 "feeds the charger from VDD in hold"}
        charge     {2 "refills Cb in the 8 us of hold"}
        connect    {1 "joins the plate to the gate; one finger keeps the sharing slow enough that the plate's fall hardly kicks CONTROL below VSS"}
        passn      {1 "NMOS half of the pass gate that holds CONTROL on the plate's bottom"}
        passp      {2 "PMOS half of that pass gate"}
        release    {2 "lifts CONTROL to VDD in hold"}
        discharge  {4 "empties the switch gate into the plate's bottom within a few ns"}
        bottom     {8 "holds the plate's bottom at VSS while the plate shares its charge, and overpowers the input device in hold"}
        inverter_n {1 "each inverter of the sample phases"}
        inverter_p {2 "each inverter of the sample phases, about the strength of its NMOS"}
        late_n     {1 "frees the bottom slowly, after the plate has shared its charge"}
        late_p     {2 "resets the bottom when hold starts; a stronger one drops the plate so fast that the gate undershoots VSS"}
        nand_n     {2 "series pair of the refill NAND, twice the inverter NMOS"}
    }
    set finger_width [dict get $inputs finger_width]
    foreach {device entry} $reasons {
        lassign $entry count reason
        dict set inputs ${device}_fingers [sizing::input bs_${device}_fingers $count count $reason]
        sizing::size bs_${device}_w [expr {$count * $finger_width}] m "bs_${device}_fingers x bs_finger_width"
    }
    set edge [sizing::input bs_edge_side 8.2e-6 m \
        "cap_cmim of about 100 fF on each phase node, which slows the edges so that the gate overlap of the next stage kicks no node more than about 10 mV past the rails"]
    set late [sizing::input bs_late_side 11.5e-6 m \
        "cap_cmim of about 200 fF on LATE, which keeps the bottom reset on for a few ns after the plate meets the gate"]

    dict set inputs gate_wiring [sizing::input bs_gate_wiring 4.55e-15 F \
        "extracted wiring of GATE to every net but PLATE, from benches/strays.tcl on the extracted bootsw"]
    dict set inputs plate_wiring [sizing::input bs_plate_wiring 2.39e-15 F \
        "extracted wiring of PLATE to every net but GATE and BOTTOM, from benches/strays.tcl on the extracted bootsw"]

    set result [design $inputs]
    set fingers [dict get $result fingers]
    set side [dict get $result side]
    set target [dict get $result target]

    sizing::size bs_switch_fingers $fingers count \
        "least fingers with the bend of ω·Ron·Ct over the input under [format %.0f $target] dBc at bs_k_design, all corners, Ron from ngspice with the bulk at VSS (\"Low Power SAR ADC Designs for Sensing Applications\", section 2.2.1, eq. 2.1); the bend of the injected charge W·L·Cox·(VGS-VT)/2 allows up to [dict get $result fingers_most]"
    sizing::size bs_switch_w [expr {$fingers * $finger_width}] m "bs_switch_fingers x bs_finger_width"
    sizing::size bs_cb_side $side m \
        "least square cap_cmim plate whose gate drive k·VDD-(1-k)·VIN, k = Cb/(Cb+Cpar) (\"Low Power SAR ADC Designs for Sensing Applications\", sections 2.2.1 and 6.2), meets [format %.0f $target] dBc in the held-sample model at tt, ss and ff, [dict get $result binding] binding"
    sizing::size bs_cb [dict get $result cb] F "cap_cmim of side bs_cb_side at typical"

    set vcm_index 6
    set row [lindex [dict get $result drives tt] $vcm_index]
    lassign $row vin cpar k
    sizing::size bs_cpar $cpar F "charge the boosted node takes over its track voltage, from ngspice of the drawn devices and the extracted wiring, tt at [format %.2f $vin] V"
    sizing::size bs_k $k ratio "Cb/(Cb+Cpar), tt at [format %.2f $vin] V"
    foreach {name index} {bs_vgs_low 0 bs_vgs_high 12} {
        set row [lindex [dict get $result drives ss] $index]
        sizing::size $name [lindex $row 3] V "k·VDD-(1-k)·VIN at ss 125 C and [format %.2f [lindex $row 0]] V"
    }
    set rons [dict get $result ron_finger ss]
    sizing::size bs_ron_max [expr {[tcl::mathfunc::max {*}$rons] / $fingers}] ohm \
        "largest Ron over the input at bs_k_design, ss 125 C, bulk at VSS"

    foreach case {nominal quarter} {
        foreach corner {tt ss ff} {
            sizing::size bs_thd_${case}_$corner [dict get $result thd $case $corner] dBc \
                "held differential sample, 31/64 of fs, harmonics 2 to 9, [expr {$case eq "quarter" ? "plate at half the side" : "plate as drawn"}], $corner"
        }
    }

    set gate_fingers 0
    foreach device {refill bottom passn passp release connect discharge late_n late_p} {
        incr gate_fingers [dict get $inputs ${device}_fingers]
    }
    incr gate_fingers [expr {4 * [dict get $inputs inverter_n_fingers] + 6 * [dict get $inputs inverter_p_fingers]
        + 2 * [dict get $inputs nand_n_fingers]}]
    set charge 0.0
    foreach corner {tt ss ff} {
        set phases [expr {(5 * [plate_capacitance $corner $edge] + [plate_capacitance $corner $late]) * [dict get $inputs vdd]}]
        set charge [expr {max($charge, [charge_per_conversion $result $corner $gate_fingers] + $phases)}]
    }
    sizing::size bs_i_avg [expr {2 * $charge * [dict get $inputs fs]}] A \
        "both switches at fs, Cb·(VDD-VGS) over the sine, the gates and edge capacitors of the sample phases, largest corner"
}
