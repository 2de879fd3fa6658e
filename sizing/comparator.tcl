namespace eval comparator {
    variable boltzmann 1.380649e-23
    variable corners {tt ss ff}

    # Latch and kickback figures of each corner, which the tail current
    # does not change
    variable latch [dict create]
}

proc comparator::number {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "comparator: $name = \"$value\" is not a number"
    }
    return $value
}

proc comparator::positive {name value} {
    if {[number $name $value] <= 0} {
        error "comparator: $name = $value, it must be greater than zero"
    }
    return $value
}

proc comparator::thermal {celsius} {
    variable boltzmann
    return [expr {$boltzmann * ([number temperature $celsius] + 273.15)}]
}

# Noise of the dynamic preamp. The pair's drain current noise 4kT·gamma·gm
# integrates on C for the time T = C·swing/Id that the integration nodes
# take to reach the latch's threshold, while the signal grows as gm·t/C.
# Referred to the input this is 4kT·gamma/(gm·T) for the two devices
# together. The reset noise 2kT/C of the nodes is divided by the preamp gain
# (gm/Id)·swing. The pair's flicker noise K/f, referred to its input,
# passes the integration's window sinc²(f·T), so each device adds
# K·∫ sinc²(f·T)/f df from the lowest frequency counted upwards.
proc comparator::preamp_gain {gm_id swing} {
    return [expr {[positive gm/Id $gm_id] * [positive swing $swing]}]
}

proc comparator::noise {kt gamma gm_id capacitance swing {flicker 0}} {
    foreach {name value} [list kT $kt gamma $gamma gm/Id $gm_id capacitance $capacitance swing $swing] {
        positive $name $value
    }
    if {[number flicker $flicker] < 0} {
        error "comparator: flicker = $flicker, a noise variance can't be negative"
    }
    set gain [preamp_gain $gm_id $swing]
    set thermal [expr {4 * $kt * $gamma / ($gm_id * $capacitance * $swing)}]
    set reset [expr {2 * $kt / ($capacitance * $gain * $gain)}]
    return [expr {sqrt($thermal + $reset + $flicker)}]
}

# Input-referred flicker variance of the pair, both devices, for a flicker
# coefficient K in V² of one device, the integration time and the lowest
# frequency counted. The window's integral runs over u = f·T on a
# logarithmic grid, and what lies past u = 1000 is under 3e-8 of it.
proc comparator::flicker_variance {coefficient time low} {
    if {[number "flicker coefficient" $coefficient] < 0} {
        error "comparator: flicker coefficient = $coefficient, it can't be negative"
    }
    set start [expr {log([positive "lowest frequency" $low] * [positive "integration time" $time])}]
    set stop [expr {log(1000.0)}]
    if {$start >= $stop} {
        error "comparator: the lowest frequency $low Hz lies past the integration window of $time s"
    }
    set steps 4000
    set step [expr {($stop - $start) / $steps}]
    set pi [expr {acos(-1)}]
    set total 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set u [expr {exp($start + $k * $step)}]
        set window [expr {pow(sin($pi * $u) / ($pi * $u), 2)}]
        set weight [expr {$k == 0 || $k == $steps ? 0.5 : 1.0}]
        set total [expr {$total + $weight * $window * $step}]
    }
    return [expr {2 * $coefficient * $total}]
}

# The capacitance per integration node at which noise meets the target,
# with the flicker variance that the pair adds whatever the capacitance.
proc comparator::noise_capacitance {kt gamma gm_id swing target {flicker 0}} {
    foreach {name value} [list kT $kt gamma $gamma gm/Id $gm_id swing $swing target $target] {
        positive $name $value
    }
    if {[number flicker $flicker] < 0} {
        error "comparator: flicker = $flicker, a noise variance can't be negative"
    }
    set left [expr {$target * $target - $flicker}]
    if {$left <= 0} {
        error "comparator: the pair's flicker noise of [format %.4g [expr {sqrt($flicker)}]] V alone reaches the noise target of $target V"
    }
    set gain [preamp_gain $gm_id $swing]
    set energy [expr {4 * $kt * $gamma / ($gm_id * $swing) + 2 * $kt / ($gain * $gain)}]
    return [expr {$energy / $left}]
}

# Decision time: each integration node falls by the swing at the current of
# its side, then the latch regenerates from the preamp's output difference.
proc comparator::integration_time {capacitance swing current} {
    return [expr {[positive capacitance $capacitance] * [positive swing $swing] / [positive current $current]}]
}

proc comparator::latch_time {tau vdd difference} {
    positive tau $tau
    positive difference $difference
    if {$difference >= [positive vdd $vdd]} {
        return 0.0
    }
    return [expr {$tau * log($vdd / $difference)}]
}

proc comparator::decision_time {capacitance swing tail tau vdd gm_id input} {
    set integration [integration_time $capacitance $swing [expr {[positive tail $tail] / 2.0}]]
    set difference [expr {[preamp_gain $gm_id $swing] * [positive input $input]}]
    return [expr {$integration + [latch_time $tau $vdd $difference]}]
}

# The tail current that meets the target decision time.
proc comparator::tail_current {capacitance swing tau vdd gm_id input target} {
    set difference [expr {[preamp_gain $gm_id $swing] * [positive input $input]}]
    set left [expr {[positive target $target] - [latch_time $tau $vdd $difference]}]
    if {$left <= 0} {
        error "comparator: the latch alone takes longer than the decision target of $target s"
    }
    return [expr {2 * [positive capacitance $capacitance] * $swing / $left}]
}

# Whether the flicker noise of every corner's figures stays within its
# share of the noise target.
proc comparator::flicker_fits {figures share target} {
    set limit [expr {pow([positive share $share] * [positive target $target], 2)}]
    if {[dict size $figures] == 0} {
        error "comparator: no corners to hold the flicker noise to"
    }
    dict for {corner figure} $figures {
        if {![dict exists $figure flicker_variance]} {
            error "comparator: the $corner figures have no flicker_variance"
        }
        if {[number "flicker variance at $corner" [dict get $figure flicker_variance]] > $limit} {
            return 0
        }
    }
    return 1
}

# Mirror units of the tail, each carrying at most the unit current.
proc comparator::tail_ratio {tail unit} {
    return [expr {int(ceil([positive tail $tail] / [positive unit $unit] - 1e-9))}]
}

# Common-mode headroom of the NMOS pair (section 4.6). The tail node sits one
# gate-source voltage under the input common mode and must hold the clock
# switch and the mirror finger in saturation.
proc comparator::headroom {vcm vgs switch saturation} {
    foreach {name value} [list vcm $vcm vgs $vgs switch $switch saturation $saturation] {
        number $name $value
    }
    return [expr {$vcm - $vgs - $switch - $saturation}]
}

# Average current: IBIAS all the time, and per decision the charge that
# resets both integration nodes from VSS and runs the latch.
proc comparator::average_current {ibias capacitance vdd logic decisions rate} {
    foreach {name value} [list ibias $ibias capacitance $capacitance vdd $vdd decisions $decisions rate $rate] {
        positive $name $value
    }
    if {[number logic $logic] < 0} {
        error "comparator: logic = $logic, a charge per decision can't be negative"
    }
    return [expr {$ibias + $rate * $decisions * (2 * $capacitance * $vdd + $logic)}]
}

proc comparator::within {name value limit unit where} {
    if {[number $name $value] > [number "limit of $name" $limit]} {
        error "comparator: $name of [format %.4g $value] $unit at $where is over the limit of [format %.4g $limit] $unit"
    }
    return $value
}

# The corner with the greatest value of key, and that value.
proc comparator::worst {figures key} {
    set chosen ""
    foreach corner [dict keys $figures] {
        if {![dict exists $figures $corner $key]} {
            error "comparator: the $corner figures have no $key"
        }
        set value [number "$key at $corner" [dict get $figures $corner $key]]
        if {$chosen eq "" || $value > $greatest} {
            set chosen $corner
            set greatest $value
        }
    }
    if {$chosen eq ""} {
        error "comparator: no corners to pick the worst $key from"
    }
    return [list $chosen $greatest]
}

# Side in um of a square MIM of the kit's model at a capacitance, the
# inverse of cdac::unit_capacitance.
proc comparator::mim_side {capacitance model} {
    positive capacitance $capacitance
    set area [positive area [dict get $model area]]
    set perimeter [number perimeter [dict get $model perimeter]]
    return [expr {(-4 * $perimeter + sqrt(16 * $perimeter * $perimeter + 4 * $area * $capacitance)) / (2 * $area)}]
}

# Device characterisation

proc comparator::nmos {name drain gate source width length {fingers 1}} {
    return "x$name $drain $gate $source 0 sg13_hv_nmos w=[expr {$fingers * $width}]u l=${length}u ng=$fingers"
}

proc comparator::pmos {name drain gate source width length} {
    return "x$name $drain $gate $source vdd sg13_hv_pmos w=${width}u l=${length}u ng=1"
}

# The latch of the second stage with the nodes that the two decks tie
# differently: the supply of its input PMOS, their gates, the gate of the
# reset and of the shorted dummy fingers, and the drains of the pull-downs.
# Each output pulls both drains down, as in the schematic.
proc comparator::latch {prefix design supply gates reset dummy drains} {
    dict with design {}
    lassign $gates gatep gaten
    lassign $drains drainp drainn
    set p ${prefix}p
    set n ${prefix}n
    return [list \
        [pmos ${prefix}inp ${prefix}xp $gatep $supply $pw $pl] \
        [pmos ${prefix}inn ${prefix}xn $gaten $supply $pw $pl] \
        [pmos ${prefix}pp $p $n ${prefix}xp $pw $pl] \
        [pmos ${prefix}pn $n $p ${prefix}xn $pw $pl] \
        [nmos ${prefix}np $p $n 0 $nw $nl] \
        [nmos ${prefix}nn $n $p 0 $nw $nl] \
        [nmos ${prefix}rp $p $reset 0 $nw $nl] \
        [nmos ${prefix}rn $n $reset 0 $nw $nl] \
        [nmos ${prefix}dp $p $dummy $p $nw $nl] \
        [nmos ${prefix}dn $n $dummy $n $nw $nl] \
        [nmos ${prefix}fp $drainp $p 0 $nw $nl] \
        [nmos ${prefix}fpx $drainn $p 0 $nw $nl] \
        [nmos ${prefix}fn $drainn $n 0 $nw $nl] \
        [nmos ${prefix}fnx $drainp $n 0 $nw $nl]]
}

proc comparator::probe {instance kind parameter} {
    return "@n.x$instance.n$kind\[$parameter\]"
}

# Operating points, noise and node capacitances. The pair sits at the input
# common mode with its share of the tail, the latch input PMOS at half the
# supply, and the integration node at the start of its fall.
proc comparator::operating_deck {corner design} {
    dict with design {}
    set lines [list "comparator operating points at $corner" [spice::models $corner] \
        "vsupply vdd 0 $vdd"]

    lappend lines "* Pair at the integration current" \
        "vgate gate 0 dc $vcm ac 1" \
        "rload vdd drain 10k noisy=0" \
        [nmos pair drain gate source $nw $nl $fingers] \
        "ipair source 0 $current" \
        "csource source 0 1u"

    lappend lines "* Tail finger, its diode and the clock switch" \
        "iunit vdd bias $unit" \
        [nmos diode bias bias 0 $nw $nl] \
        "vtail tail 0 [expr {$vdd / 4.0}]" \
        [nmos unit tail bias 0 $nw $nl] \
        "iswitch vdd switch [expr {2 * $current}]" \
        [nmos switch switch vdd 0 $nw $nl]

    lappend lines "* Latch input PMOS" \
        "vinputgate inputgate 0 [expr {$vdd - 1.0}]" \
        "vinputdrain inputdrain 0 [expr {$vdd / 2.0}]" \
        [pmos input inputdrain inputgate vdd $pw $pl]

    lappend lines "* Integration node without its MIM" \
        "vnode node 0 dc [expr {$vdd - 0.2}] ac 1" \
        "vnodegate nodegate 0 $vcm" \
        [nmos nodepair node nodegate nodesource $nw $nl $fingers] \
        "inodepair nodesource 0 $current" \
        "cnodesource nodesource 0 1u" \
        [pmos nodereset node vdd vdd $pw $pl] \
        [pmos nodeinput inputdrain node vdd $pw $pl] \
        [nmos nodefeedback node 0 0 $nw $nl]

    set hv sg13_hv_nmos
    set hp sg13_hv_pmos
    lappend lines ".control" "set num_threads=1" "op" \
        "let gm = [probe pair $hv gm]" \
        "let gds = [probe pair $hv gds]" \
        "let ids = [probe pair $hv ids]" \
        "let vgs = v(gate) - v(source)" \
        "let saturation = [probe unit $hv vdss]" \
        "let switch = v(switch)" \
        "let threshold = abs([probe input $hp vth])" \
        "print gm gds ids vgs saturation switch threshold" \
        "noise v(drain) vgate lin 1 $frequency $frequency" \
        "setplot noise1" \
        "let drain_noise = onoise_spectrum" \
        "print drain_noise" \
        "noise v(drain) vgate lin 1 $flicker_frequency $flicker_frequency" \
        "let drain_noise_low = onoise_spectrum" \
        "print drain_noise_low" \
        "ac lin 1 1e6 1e6" \
        "let node = abs(imag(i(vnode))) / (2 * pi * 1e6)" \
        "print node" \
        ".endc" ".end"
    return [join $lines \n]
}

# The latch's regeneration from its balance point.
proc comparator::latch_deck {corner design} {
    dict with design {}
    set lines [list "comparator latch at $corner" [spice::models $corner] \
        "vsupply vdd 0 $vdd"]

    lappend lines "* Latch at its balance point, input PMOS fully on" \
        {*}[latch latch $design vdd {0 0} 0 vdd {0 0}] \
        [pmos latchbpp latchbp latchp vdd $pw $pl] \
        [nmos latchbnp latchbp latchp 0 $nw $nl] \
        [pmos latchbpn latchbn latchn vdd $pw $pl] \
        [nmos latchbnn latchbn latchn 0 $nw $nl] \
        "ilatchkick latchp 0 pulse(0 1n 1n 0.1n 0.1n 1n 1)"

    lappend lines ".control" "set num_threads=1" \
        "tran 0.01n 30n" \
        "let latch_difference = v(latchn) - v(latchp)" \
        "meas tran latch_small when latch_difference=0.01" \
        "meas tran latch_large when latch_difference=0.1" \
        "let latch_tau = (latch_large - latch_small) / log(10)" \
        "print latch_tau" \
        ".endc" ".end"
    return [join $lines \n]
}

# One decision of the second stage, the clock inverter and the output
# buffers, for their charge and delay. The delay runs to whichever output
# rises. Both sinks keep their currents once the pull-downs have emptied
# both ramps, unlike the pair, whose tail splits by the input, and at ff
# the side with the weaker sink can win here.
proc comparator::stage_deck {corner design} {
    dict with design {}
    set cycle [expr {2 * $evaluate}]
    set lines [list "comparator second stage at $corner" [spice::models $corner] \
        "vsupply vdd 0 $vdd" \
        "vlogic logic 0 $vdd"]

    lappend lines "* Second stage on a model of the preamp, mirror fingers sinking" \
        "* the two sides' currents 1% apart into the integration capacitance" \
        "vclock clock 0 pulse(0 $vdd 10n 1n 1n $evaluate $cycle)" \
        "isinkp vdd sinkbiasp [expr {1.005 * $current}]" \
        "isinkn vdd sinkbiasn [expr {0.995 * $current}]" \
        [nmos sinkdiodep sinkbiasp sinkbiasp 0 $nw $nl] \
        [nmos sinkdioden sinkbiasn sinkbiasn 0 $nw $nl] \
        [nmos sinkp rampp sinkbiasp sinkswitchp $nw $nl] \
        [nmos sinkn rampn sinkbiasn sinkswitchn $nw $nl] \
        [nmos sinkswitchp sinkswitchp clock 0 $nw $nl] \
        [nmos sinkswitchn sinkswitchn clock 0 $nw $nl] \
        "cintp rampp 0 $capacitance" \
        "cintn rampn 0 $capacitance" \
        [pmos resetp rampp clock vdd $pw $pl] \
        [pmos resetn rampn clock vdd $pw $pl] \
        [pmos clockp clockb clock logic $pw $pl] \
        [nmos clockn clockb clock 0 $nw $nl] \
        {*}[latch stage $design logic {rampp rampn} clockb clock {rampp rampn}] \
        [pmos stageb1pu stagebp stagep logic $pw $pl] \
        [nmos stageb1pd stagebp stagep 0 $nw $nl] \
        [pmos stageb2pu stageop stagebp logic $pw $pl] \
        [nmos stageb2pd stageop stagebp 0 $nw $nl] \
        [pmos stageb1nu stagebn stagen logic $pw $pl] \
        [nmos stageb1nd stagebn stagen 0 $nw $nl] \
        [pmos stageb2nu stageon stagebn logic $pw $pl] \
        [nmos stageb2nd stageon stagebn 0 $nw $nl]

    set stop [format %.4g [expr {10e-9 + $cycle}]]
    lappend lines ".control" "set num_threads=1" \
        "tran 1n $stop" \
        "meas tran logic_charge integ i(vlogic) from=0 to=$stop" \
        "let outputs = v(stageop) + v(stageon)" \
        "meas tran stage_output when outputs=[expr {$vdd / 2.0}] rise=1" \
        "let logic = abs(logic_charge)" \
        "let stage_delay = stage_output - 10.5e-9" \
        "print logic stage_delay" \
        ".endc" ".end"
    return [join $lines \n]
}

proc comparator::characterise {corner design} {
    variable latch
    set key [list $corner [dict get $design fingers]]
    if {![dict exists $latch $key]} {
        dict set latch $key [spice::run comparator_latch_$corner [latch_deck $corner $design] {latch_tau}]
    }
    set figures [dict get $latch $key]
    set figures [dict merge $figures [spice::run comparator_op_$corner [operating_deck $corner $design] \
        {gm gds ids vgs saturation switch threshold drain_noise drain_noise_low node}]]
    set figures [dict merge $figures [spice::run comparator_stage_$corner [stage_deck $corner $design] \
        {logic stage_delay}]]
    return [derive $corner $design $figures]
}

# Figures of one corner from its simulation results.
proc comparator::derive {corner design figures} {
    set kt [thermal [spice::temperature $corner]]
    foreach key {gm gds ids node latch_tau drain_noise drain_noise_low logic stage_delay} {
        if {![dict exists $figures $key]} {
            error "comparator: the $corner characterisation gave no $key"
        }
        positive "$key at $corner" [dict get $figures $key]
    }
    foreach key {vgs saturation switch threshold} {
        if {![dict exists $figures $key]} {
            error "comparator: the $corner characterisation gave no $key"
        }
        number "$key at $corner" [dict get $figures $key]
    }
    dict with figures {}

    # Drain current noise through the 10 kohm load and the pair's own output
    # conductance, which is noiseless here. The two frequencies split it
    # into white and flicker parts, S = S0 + K/f.
    set load [expr {1.0 / (1.0 / 10e3 + $gds)}]
    set high [dict get $design frequency]
    set low [dict get $design flicker_frequency]
    set noise_high [expr {$drain_noise * $drain_noise / ($load * $load)}]
    set noise_low [expr {$drain_noise_low * $drain_noise_low / ($load * $load)}]
    set coefficient [expr {($noise_low - $noise_high) / (1.0 / $low - 1.0 / $high)}]
    if {$coefficient < 0} {
        error "comparator: the pair's drain noise at $corner is lower at $low Hz than at $high Hz"
    }
    set white [expr {$noise_high - $coefficient / $high}]
    set gamma [expr {$white / (4 * $kt * $gm)}]

    return [dict create kt $kt gm_id [expr {$gm / $ids}] gamma $gamma vgs $vgs \
        saturation $saturation switch $switch swing $threshold parasitic $node \
        mim [cdac::corner_model $corner] tau $latch_tau logic $logic \
        flicker [expr {$coefficient / ($gm * $gm)}] \
        stage_delay $stage_delay]
}

# Integration capacitance and tail current for the design's pair, repeated
# until the pair's operating point agrees with the tail that it leads to.
# The flicker variance of each pass takes the integration time of the one
# before. Returns the design, each corner's figures, the tail current and
# the MIM side.
proc comparator::settle {design corners input vdd low} {
    set target [sizing::value cmp_noise_target]
    set tail 0
    set settled 0
    for {set pass 1} {$pass <= 8 && !$settled} {incr pass} {
        set figures [dict create]
        foreach corner $corners {
            set figure [characterise $corner $design]
            set time [integration_time [dict get $design capacitance] [dict get $figure swing] [dict get $design current]]
            dict set figure flicker_variance [flicker_variance [dict get $figure flicker] $time $low]
            dict set figures $corner $figure
        }
        set side 0
        dict for {corner figure} $figures {
            set total [noise_capacitance [dict get $figure kt] [dict get $figure gamma] \
                [dict get $figure gm_id] [dict get $figure swing] $target [dict get $figure flicker_variance]]
            set mim [expr {max($total - [dict get $figure parasitic], 1e-18)}]
            set side [expr {max($side, [mim_side $mim [dict get $figure mim]])}]
        }
        set side [expr {ceil($side * 20 - 1e-9) / 20.0}]
        set needed 0
        dict for {corner figure} $figures {
            set capacitance [expr {[cdac::unit_capacitance [dict get $figure mim] $side] \
                + [dict get $figure parasitic]}]
            set current [tail_current $capacitance [dict get $figure swing] [dict get $figure tau] $vdd \
                [dict get $figure gm_id] $input [sizing::value cmp_decision_target]]
            dict set figures $corner capacitance $capacitance
            set needed [expr {max($needed, $current)}]
        }
        set settled [expr {abs($needed - $tail) < 0.01 * $needed}]
        set tail $needed
        lassign [worst $figures capacitance] - largest
        dict set design current [expr {$tail / 2.0}]
        dict set design capacitance $largest
    }
    if {!$settled} {
        error "comparator: the tail current did not settle in 8 passes, last $tail A"
    }
    return [list $design $figures $tail $side]
}

proc comparator::run {} {
    variable corners

    # Named inputs
    sizing::input cmp_nfinger_w 1.0 um "NMOS finger, the drawn hvn_1p0x0p6 leaf"
    sizing::input cmp_nfinger_l 0.6 um "the clock, latch and integration nodes swing the full supply, so L is at least 0.6 um"
    sizing::input cmp_pfinger_w 1.0 um "PMOS finger, the drawn hvp_1p0x0p6 leaf, the smallest load on the integration nodes"
    sizing::input cmp_pfinger_l 0.6 um "length of the hvp_1p0x0p6 leaf"
    sizing::input cmp_noise_target 150e-6 V "the plan's budget at typical, held at every corner so that 40% of the limit is left"
    sizing::input cmp_decision_target 150e-9 s "the plan's budget at 0.5 LSB, half of the limit"
    sizing::input cmp_kick_target 0.1 LSB "the plan's budget"
    sizing::input cmp_unit_current 100e-9 A "current of one tail mirror finger, in weak inversion with about 0.1 V of saturation voltage"
    sizing::input cmp_noise_frequency 10e6 Hz "frequency of the pair's noise figure, about one over the integration time"
    sizing::input cmp_flicker_frequency 100e3 Hz "second frequency of the pair's noise, well under its flicker corner, which splits the noise into white and 1/f parts"
    sizing::input cmp_flicker_low 10e3 Hz "lowest frequency of flicker noise counted, under the lowest line of the noise bench's record, so that the sizing takes in all the flicker that the S-curve sees"
    sizing::input cmp_flicker_share 0.5 ratio "the pair's flicker noise at most half of the noise target, which leaves 87% of it to the white noise and the integration capacitance within a third of its size without flicker"

    # The kickback model runs on the DAC's sizes
    sizing::value cu_side

    set vdd [sizing::value vdd]
    set vcm [sizing::value vcm]
    set input [expr {[sizing::value lsb] / 2.0}]
    set noise_limit [expr {[sizing::limit comparator_noise max] * 1e-6}]
    set decision_limit [expr {[sizing::limit decision_time max] * 1e-9}]
    set kick_limit [sizing::limit kickback max]
    set design [dict create vdd $vdd vcm $vcm vhigh [sizing::value vin_high] \
        nw [sizing::value cmp_nfinger_w] nl [sizing::value cmp_nfinger_l] \
        pw [sizing::value cmp_pfinger_w] pl [sizing::value cmp_pfinger_l] \
        unit [sizing::value cmp_unit_current] frequency [sizing::value cmp_noise_frequency] \
        flicker_frequency [sizing::value cmp_flicker_frequency] \
        evaluate [expr {[sizing::value t_cycle] / 2.0}] fingers 1 current 0.5e-6 capacitance 50e-15]

    # Pair fingers, the fewest whose flicker noise stays within its share
    # of the noise target once the integration capacitance and the tail
    # are settled for them
    set target [sizing::value cmp_noise_target]
    set share [sizing::value cmp_flicker_share]
    set low [sizing::value cmp_flicker_low]
    for {set fingers 1} {$fingers <= 16} {incr fingers} {
        dict set design fingers $fingers
        lassign [settle $design $corners $input $vdd $low] design figures tail side
        set fits [flicker_fits $figures $share $target]
        if {$fits} {
            break
        }
    }
    if {!$fits} {
        error "comparator: even 16 pair fingers leave the flicker noise over [expr {$share * $target}] V"
    }
    set ratio [tail_ratio $tail [sizing::value cmp_unit_current]]
    set ibias [expr {$tail / $ratio}]

    # Figures of each corner at the chosen sizes
    dict for {corner figure} $figures {
        set kt [dict get $figure kt]
        set gm_id [dict get $figure gm_id]
        set capacitance [dict get $figure capacitance]
        set swing [dict get $figure swing]
        set time [integration_time $capacitance $swing [expr {$tail / 2.0}]]
        set flicker [flicker_variance [dict get $figure flicker] $time $low]
        dict set figures $corner flicker_noise [expr {sqrt($flicker)}]
        dict set figures $corner noise [noise $kt [dict get $figure gamma] $gm_id $capacitance $swing $flicker]
        dict set figures $corner decision [decision_time $capacitance $swing [expr {$ratio * $ibias}] \
            [dict get $figure tau] $vdd $gm_id $input]
        dict set figures $corner lost [expr {-[headroom $vcm [dict get $figure vgs] \
            [dict get $figure switch] [dict get $figure saturation]]}]
        dict set figures $corner charge [expr {2 * $capacitance * $vdd + [dict get $figure logic]}]
    }
    lassign [worst $figures noise] noise_corner noise
    lassign [worst $figures decision] decision_corner decision
    lassign [worst $figures lost] headroom_corner lost
    lassign [worst $figures charge] charge_corner charge
    lassign [worst $figures tau] tau_corner tau
    lassign [worst $figures capacitance] capacitance_corner capacitance
    lassign [worst $figures stage_delay] stage_corner stage_delay
    lassign [worst $figures flicker_noise] flicker_corner flicker_noise
    set current [average_current $ibias [dict get $figures $charge_corner capacitance] $vdd \
        [dict get $figures $charge_corner logic] [sizing::value decisions] [sizing::value fs]]

    # Checks against the limits
    within noise $noise $noise_limit V $noise_corner
    within "decision time" $decision $decision_limit s $decision_corner
    within "missing headroom" $lost 0 V $headroom_corner

    # Sizes
    set source "\"Low Power SAR ADC Designs for Sensing Applications\""
    sizing::size cmp_pair_fingers $fingers count "fewest fingers whose flicker noise is at most cmp_flicker_share of cmp_noise_target at every corner, large against offset ($source, section 4.6)"
    sizing::size cmp_pair_w [expr {$fingers * [sizing::value cmp_nfinger_w]}] um "cmp_pair_fingers of cmp_nfinger_w"
    sizing::size cmp_cint_side $side um "MIM side for 4kT gamma / ((gm/Id) C swing) + 2kT / (C gain^2) + flicker <= cmp_noise_target at every corner, two-stage dynamic comparator ($source, sections 5.5 and 6.4)"
    sizing::size cmp_cint $capacitance F "MIM and parasitic of one integration node, largest at $capacitance_corner"
    sizing::size cmp_flicker_noise $flicker_noise V "input-referred flicker noise of the pair, 2 K / gm^2 x integral of sinc^2(f T) / f from cmp_flicker_low, worst at $flicker_corner"
    sizing::size cmp_noise $noise V "input-referred noise at cmp_cint with the flicker part, worst at $noise_corner"
    sizing::size cmp_tail_current $tail A "2 C swing / (cmp_decision_target - latch time) at the slowest corner"
    sizing::size cmp_tail_ratio $ratio count "tail mirror fingers, cmp_tail_current over cmp_unit_current rounded up"
    sizing::size cmp_ibias $ibias A "cmp_tail_current / cmp_tail_ratio, sunk into the mirror's diode finger"
    sizing::size cmp_latch_tau $tau s "latch regeneration time constant, worst at $tau_corner"
    sizing::size cmp_decision_time $decision s "C swing / (Itail/2) + tau ln(VDD / (gain x 0.5 LSB)), worst at $decision_corner"
    sizing::size cmp_stage_delay $stage_delay s "CLK to output of the latch on a model of the preamp, two mirror fingers 1% apart into cmp_cint, worst at $stage_corner"
    sizing::size cmp_headroom [expr {-$lost}] V "VCM - Vgs - Vds(switch) - Vdsat(tail), least at $headroom_corner ($source, section 4.6)"
    sizing::size cmp_charge $charge C "2 C VDD for the integration nodes and the latch's own charge per decision, largest at $charge_corner"
    sizing::size cmp_i_avg $current A "cmp_ibias + fs x decisions x cmp_charge"
    dict for {corner figure} $figures {
        sizing::size cmp_gm_id_$corner [dict get $figure gm_id] 1/V "gm/Id of the pair at Itail/2, $corner"
        sizing::size cmp_gamma_$corner [dict get $figure gamma] ratio "drain noise over 4kT gm at cmp_noise_frequency, $corner"
        sizing::size cmp_swing_$corner [dict get $figure swing] V "fall of the integration nodes until the latch input PMOS conducts, its |Vth|, $corner"
    }

    # Kickback, from the comparator as the schematic draws it on two DACs
    set kicks [dict create]
    foreach corner $corners {
        dict set kicks $corner [kick_model $corner]
    }
    lassign [worst [dict map {corner kick} $kicks {dict create kick $kick}] kick] kick_corner kick
    within kickback $kick $kick_limit LSB $kick_corner
    dict for {corner value} $kicks {
        sizing::size cmp_kick_lsb_$corner $value LSB "largest differential top-plate disturbance at +0.5 LSB, the comparator on two DAC sides parked at VCM, $corner"
    }
}

# A second simulation of the kickback bench's case at +0.5 LSB: the
# comparator rendered from its schematic at the sizes so far, on the top
# plates of two DAC sides whose groups are parked at VCM. Each group's
# units are one cap_cmim with m, and the sampling switches are left out.
# The plates hold their level through 1 Gohm, 12 ms beside a cycle of
# 600 ns. Returns the largest differential disturbance in LSB.
proc comparator::kick_model {corner} {
    set root $spice::root
    if {[namespace which -command ::cdac_netlist::lines] eq ""} {
        source [file join $root netlist cdac.tcl]
    }
    set folder [file join $root build sizing kick_model]
    file mkdir $folder
    sizing::write [file join $folder sizes]
    set rendered [file join $folder comparator.spice]
    exec tclsh [file join $root netlist render.tcl] [file join $folder sizes] \
        [file join $root netlist comparator.spice.in] $rendered
    set channel [open $rendered r]
    set comparator [read $channel]
    close $channel

    set sizes $sizing::values
    set vdd [sizing::value vdd]
    set vcm [sizing::value vcm]
    set lsb [sizing::value lsb]
    set decide [sizing::value t_decide]
    set stop [expr {20e-9 + [sizing::value t_cycle]}]
    set side [sizing::value cu_side]
    set groups $::cdac::groups
    set bottoms [lmap group [lreverse $groups] {set _ B$group}]
    set array [list ".subckt cdac_array TOP $bottoms VCM VSS"]
    foreach group $groups {
        lappend array "XC$group TOP B$group cap_cmim w=${side}u l=${side}u m=[expr {int([sizing::value cdac_g$group])}]"
    }
    lappend array "XCT TOP VCM cap_cmim w=${side}u l=${side}u m=[expr {int([sizing::value cdac_term])}]" ".ends cdac_array"
    set controls [lrepeat [expr {2 * [llength $groups]}] 0]

    set lines [list "comparator kickback on two DAC sides at $corner" [spice::models $corner] \
        $comparator {*}$array {*}[cdac_netlist::lines $sizes] \
        "vsupply vdd 0 $vdd" "vvref vref 0 [sizing::value vref]" "vvcm vcm 0 $vcm" \
        "ibias vdd ibias [sizing::value cmp_ibias]" \
        "vclock clk 0 pulse(0 $vdd 20n 3n 3n [format %.4g [expr {$decide - 3e-9}]] 1)" \
        "vlevelp levelp 0 [expr {$vcm + $lsb / 4}]" "rholdp topp levelp 1e9" \
        "vleveln leveln 0 [expr {$vcm - $lsb / 4}]" "rholdn topn leveln 1e9" \
        "xdacp topp $controls vref vcm vdd 0 cdac" \
        "xdacn topn $controls vref vcm vdd 0 cdac" \
        "xcmp topp topn clk outp outn ibias vdd 0 comparator" \
        "cloadp outp 0 10f" "cloadn outn 0 10f" \
        ".control" "set num_threads=1" "option reltol=1e-5" \
        "tran 1n [format %.4g $stop] 0 10n" \
        "let diff = v(topp) - v(topn)" \
        "meas tran held find diff at=15n" \
        "let deviation = abs(diff - held)" \
        "meas tran kick_peak max deviation from=15n to=[format %.4g $stop]" \
        "meas tran decided find v(outp) at=[format %.4g [expr {20e-9 + $decide}]]" \
        "print kick_peak decided held" ".endc" ".end"]
    set figures [spice::run comparator_kick_$corner [join $lines \n] {kick_peak decided held}]
    if {[dict get $figures decided] < $vdd / 2} {
        error "comparator: the kickback model at $corner decided OUTN at +0.5 LSB"
    }
    return [expr {[dict get $figures kick_peak] / $lsb}]
}
