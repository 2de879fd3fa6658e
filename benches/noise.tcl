source [file join [file dirname [info script]] decision.tcl]

namespace eval noise {
    # Inner nets and the pair's noise contributions as the schematic names
    # them. The extracted netlist is flat and names its nets and devices
    # differently, so the layout's names go here.
    variable nets [dict create dp xdut.xcmp.dp dn xdut.xcmp.dn tail xdut.xcmp.tail \
        top_p xdut.vtop_p top_n xdut.vtop_n]
    variable devices [dict create p onoise_n.xdut.xcmp.xinp.nsg13_hv_nmos \
        n onoise_n.xdut.xcmp.xinn.nsg13_hv_nmos]

    # Noise sources. Samples every 5 ns with lines up to 25 MHz keep the
    # interpolation's images far from the band, and a window of 140 ns
    # loses about 3% of its sigma to the lines left out above 25 MHz.
    variable step 5e-9
    variable band 25e6

    # S-curve, with steps of at most 10 ns. A decision costs 6 s to 10 s of
    # ngspice here, so we take 12 at each offset where the plan's short form
    # takes 40, which keeps three corners within CI's time.
    variable offsets {0 3 -2 1 -3 2 -1}
    variable decisions 12
    variable dropped 2
    variable longest 10e-9

    # The S-curve clocks the comparator faster than a conversion does. Only
    # the integration of about 140 ns sets the noise, and with 200 ns to
    # decide and 100 ns to reset the run takes half as long.
    variable evaluate 200e-9
    variable cycle 300e-9

    # Source check, bands of the sources' own spectrum
    variable check_bands {{2e5 1e6} {1e6 5e6} {5e6 1e7} {1e7 2.5e7}}

    # .noise grid
    variable noise_grid {dec 20 1k 100meg}
}

# Raw file

# An ASCII raw file of one plot, as ngspice's write gives it. Names may repeat
# (the OSDI models list flicker twice), so the columns stay a list.
proc noise::read_raw {path} {
    if {![file readable $path]} {
        error "noise: no raw file at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set count ""
    set points ""
    set start ""
    set number 0
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
        } elseif {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
        } elseif {$line eq "Variables:"} {
            set start $number
        }
        incr number
    }
    if {$count eq "" || $points eq "" || $start eq ""} {
        error "noise: $path is not an ASCII raw file"
    }
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines [expr {$start + 1 + $index}]]
        if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> position name] || $position != $index} {
            error "noise: $path, variable $index can't be read: $line"
        }
        lappend names $name
    }
    set values [lsearch -exact $lines Values:]
    if {$values < 0} {
        error "noise: $path has no values"
    }
    set fields {}
    foreach line [lrange $lines [expr {$values + 1}] end] {
        foreach field $line {
            lappend fields $field
        }
    }
    if {[llength $fields] != $points * ($count + 1)} {
        error "noise: $path holds [llength $fields] fields for $points points of $count variables"
    }
    set rows {}
    foreach field $fields {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
            error "noise: $path holds a value that is not a number: $field"
        }
    }
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * ($count + 1)}]
        if {[lindex $fields $base] != $point} {
            error "noise: $path, point $point is out of order"
        }
        lappend rows [lrange $fields [expr {$base + 1}] [expr {$base + $count}]]
    }
    return [dict create names $names rows $rows]
}

proc noise::column {raw name} {
    set positions [lsearch -all -exact [dict get $raw names] $name]
    if {[llength $positions] != 1} {
        error "noise: the raw file has [llength $positions] columns named $name"
    }
    set column {}
    foreach row [dict get $raw rows] {
        lappend column [lindex $row $positions]
    }
    return $column
}

# Sources

# Densities at ascending frequencies, interpolated on the log-log .noise grid
# in one pass
proc noise::densities_at {frequencies densities targets} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise: a spectrum needs two points or more, with a density for each frequency"
    }
    set previous ""
    foreach frequency $frequencies density $densities {
        foreach {name value} [list frequency $frequency density $density] {
            if {[measure::number $value] eq "" || $value <= 0} {
                error "noise: a $name of $value can't be interpolated"
            }
        }
        if {$previous ne "" && $frequency <= $previous} {
            error "noise: the spectrum's frequencies do not rise at $frequency Hz"
        }
        set previous $frequency
    }
    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]

    set values {}
    set index 0
    set previous ""
    foreach target $targets {
        if {[measure::number $target] eq "" || $target < $low || $target > $high} {
            error "noise: $target Hz lies outside the spectrum, $low to $high Hz"
        }
        if {$previous ne "" && $target < $previous} {
            error "noise: the frequencies asked for do not rise at $target Hz"
        }
        set previous $target
        while {$index < [llength $frequencies] - 2 && [lindex $frequencies [expr {$index + 1}]] < $target} {
            incr index
        }
        set f0 [lindex $frequencies $index]
        set f1 [lindex $frequencies [expr {$index + 1}]]
        set d0 [lindex $densities $index]
        set d1 [lindex $densities [expr {$index + 1}]]
        set share [expr {log($target / $f0) / log($f1 / $f0)}]
        lappend values [expr {exp(log($d0) + $share * log($d1 / $d0))}]
    }
    return $values
}

# A waveform of count samples every step whose one-sided density follows a
# .noise spectrum up to band and is zero above. Every bin below band gets
# its exact amplitude and a phase from rand(), so one record already has
# the target spectrum and a fixed srand() gives the same waveform on every
# run. Linear interpolation between the samples rolls the density off as
# sinc^4, which the amplitudes make up for.
proc noise::waveform {frequencies densities count step band} {
    if {![string is integer -strict $count] || $count < 4 || ($count & ($count - 1)) != 0} {
        error "noise: a waveform needs a power of two of 4 samples or more, not $count"
    }
    foreach {name value} [list step $step band $band] {
        if {![string is double -strict $value] || $value <= 0} {
            error "noise: a waveform's $name must be above zero, not $value"
        }
    }
    set resolution [expr {1.0 / ($count * $step)}]
    if {$band >= 0.5 / $step || $band < $resolution} {
        error "noise: a band of $band Hz must lie between $resolution Hz and half the sample rate"
    }

    set last [expr {int(floor($band / $resolution + 1e-9))}]
    set bins {}
    for {set k 1} {$k <= $last} {incr k} {
        lappend bins [expr {$k * $resolution}]
    }
    set pi [expr {acos(-1.0)}]
    set spectrum [lrepeat $count {0.0 0.0}]
    set k 0
    foreach frequency $bins density [densities_at $frequencies $densities $bins] {
        incr k
        set argument [expr {$pi * $frequency * $step}]
        set rolloff [expr {pow(sin($argument) / $argument, 4)}]
        set amplitude [expr {$density * sqrt($count / (2.0 * $step * $rolloff))}]
        set phase [expr {2.0 * $pi * rand()}]
        set real [expr {$amplitude * cos($phase)}]
        set imaginary [expr {$amplitude * sin($phase)}]
        lset spectrum $k [list $real $imaginary]
        lset spectrum [expr {$count - $k}] [list $real [expr {-$imaginary}]]
    }
    return [lmap value [math::fourier::inverse_dft $spectrum] {lindex $value 0}]
}

# A B source that repeats the waveform every count steps. A B source sets
# no breakpoints, where a PWL source or trnoise would stop the step at
# every sample.
proc noise::source {name node samples step} {
    set lines [list "b$name $node 0 v = pwl(time,"]
    set index 0
    foreach value [concat $samples [lindex $samples 0]] {
        lappend lines [format "+ %.9g, %.6g," [expr {$index * $step}] $value]
        incr index
    }
    lset lines end [string trimright [lindex $lines end] ,]
    lappend lines "+ )"
    return $lines
}

# One-sided periodogram of a whole record that holds one period, so that
# each bin holds one line of the waveform and no window is needed
proc noise::periodogram {samples step} {
    set samples [measure::doubles noise::periodogram samples $samples]
    set count [llength $samples]
    if {$count < 4 || ($count & ($count - 1)) != 0} {
        error "noise: a periodogram needs a power of two of 4 samples or more, not $count"
    }
    set spectrum {}
    set transform [math::fourier::dft $samples]
    set scale [expr {2.0 * $step / $count}]
    for {set k 1} {$k < $count / 2} {incr k} {
        lassign [lindex $transform $k] real imaginary
        lappend spectrum [list [expr {$k / ($count * $step)}] [expr {$scale * ($real * $real + $imaginary * $imaginary)}]]
    }
    return $spectrum
}

# Integrated input-referred noise of an integration of length time, over
# frequency from low up. Densities are in V per root Hz on a log grid.
proc noise::integrate {frequencies densities time low} {
    set total 0.0
    set previous ""
    foreach frequency $frequencies density $densities {
        set argument [expr {acos(-1) * $frequency * $time}]
        set window [expr {$argument == 0 ? 1.0 : pow(sin($argument) / $argument, 2)}]
        set value [expr {$density * $density * $window}]
        if {$previous ne "" && $frequency > $low} {
            lassign $previous last_frequency last_value
            set from [expr {max($last_frequency, $low)}]
            if {$from > $last_frequency} {
                set last_value [expr {$last_value + ($value - $last_value) * ($from - $last_frequency) / ($frequency - $last_frequency)}]
            }
            set total [expr {$total + 0.5 * ($value + $last_value) * ($frequency - $from)}]
        }
        set previous [list $frequency $value]
    }
    if {$total <= 0} {
        error "noise: the integrated noise is not positive, the spectrum may not reach past $low Hz"
    }
    return [expr {sqrt($total)}]
}

# Decks

# A run of a mismatch sample has SIGNOFF_SEED, and a nominal run has it
# empty and the seed in the header's options.
proc noise::seed {variables header} {
    if {[dict exists $variables SIGNOFF_SEED] && [dict get $variables SIGNOFF_SEED] ne ""} {
        set seed [dict get $variables SIGNOFF_SEED]
        if {![string is integer -strict $seed]} {
            error "noise: the seed $seed is not an integer"
        }
        return $seed
    }
    if {![file readable $header]} {
        error "noise: no header at $header"
    }
    set channel [open $header r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\.options?\s.*\yseed\s*=\s*(\d+)} $text -> seed]} {
        error "noise: neither SIGNOFF_SEED nor the header $header gives a seed"
    }
    return $seed
}

proc noise::header {title} {
    global env
    return [list $title ".include $env(SIGNOFF_HEADER)"]
}

proc noise::circuit {clock} {
    global env
    return [list ".include $env(SIGNOFF_NETLIST)" \
        ".include [file normalize sizing/sar_front.sizes]" \
        "vvdd vdd 0 {vdd}" "vvref vref 0 {vref}" "vvcm vcm 0 {vcm}" \
        "ibias vdd ibias {cmp_ibias}" "ven en 0 0" "vdir dir 0 0" \
        "xdut vinp vinn vdd 0 vref vcm ibias sample cmpclk [lrepeat 11 en] [lrepeat 11 dir] outp outn sar_front" \
        "cloadp outp 0 10f" "cloadn outn 0 10f" {*}$clock]
}

# The static case: CMPCLK high with the top plates at VCM, the integration
# nodes held half a swing under VDD and, once its level is known, the tail
# held too. Each pair device's drain noise then flows whole into the sense
# of its own drain.
proc noise::static {corner tail} {
    variable nets
    set swing "cmp_swing_$corner"
    set lines [circuit [list "vclock cmpclk 0 {vdd}"]]
    lappend lines "vsample sample 0 0" "vinp vinp 0 {vcm}" "vinn vinn 0 {vcm}" \
        "vtopp [dict get $nets top_p] 0 dc {vcm} ac 1" "vtopn [dict get $nets top_n] 0 dc {vcm} ac 1" \
        "vlevel level 0 {vdd - $swing / 2}" \
        "vholdp level [dict get $nets dp] 0" "vholdn level [dict get $nets dn] 0" \
        "hsensep sensep 0 vholdp 1" "hsensen sensen 0 vholdn 1"
    if {$tail ne ""} {
        lappend lines "vtail [dict get $nets tail] 0 $tail"
    }
    return $lines
}

proc noise::sources {waveforms} {
    variable nets
    variable step
    return [concat [source noisep noisep [dict get $waveforms p] $step] \
        [source noisen noisen [dict get $waveforms n] $step] \
        [list "gnoisep [dict get $nets dp] [dict get $nets tail] noisep 0 1" \
        "gnoisen [dict get $nets dn] [dict get $nets tail] noisen 0 1"]]
}

proc noise::write_deck {name lines} {
    global env
    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set channel [open $path w]
    puts $channel [join [concat $lines {.end}] \n]
    close $channel
    return $path
}

# Runs a deck in the run folder and returns its log. ngspice's exit status
# misses some errors, so the log is searched for them too.
proc noise::simulate {name lines} {
    global env
    set deck [write_deck $name $lines]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$env(SIGNOFF_DIR)' && ngspice -b '$deck' >'$log' 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^(Error|.*\yerror:|.*Simulation interrupted|.*doAnalyses: )} $text line]} {
        set detail [expr {[info exists line] ? $line : $message}]
        error "noise: ngspice failed on $name.sp ($detail), see $log"
    }
    return $text
}

proc noise::printed {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        error "noise: ngspice printed no number for $name"
    }
    return $value
}

# S-curve

# Phases of the S-curve transient. After the hold phase, each offset is
# tracked once and decided on noise::decisions times.
proc noise::phases {sizes} {
    variable offsets
    variable decisions
    variable dropped
    variable cycle
    variable evaluate
    set edge 3e-9
    set settle 200e-9
    set track [table::get $sizes t_track]
    set conversion [expr {1.0 / [table::get $sizes fs]}]
    set vdd [table::get $sizes vdd]

    # The dropped conversion tracks the first offset and decides on it a
    # few times, as the blocks after it do.
    set time [expr {$conversion - $track}]
    set blocks {}
    foreach offset [concat [lindex $offsets 0] $offsets] count [concat $dropped [lrepeat [llength $offsets] $decisions]] {
        lappend blocks [list $offset $count $time]
        set time [expr {$time + $track + $settle + $count * $cycle}]
    }

    set sample {0 0}
    set clock {0 0}
    foreach block $blocks {
        lassign $block offset count begin
        lappend sample $begin 0 [expr {$begin + $edge}] $vdd \
            [expr {$begin + $track}] $vdd [expr {$begin + $track + $edge}] 0
        for {set index 0} {$index < $count} {incr index} {
            set rise [expr {$begin + $track + $settle + $index * $cycle}]
            lappend clock $rise 0 [expr {$rise + $edge}] $vdd \
                [expr {$rise + $evaluate}] $vdd [expr {$rise + $evaluate + $edge}] 0
        }
    }
    return [dict create blocks $blocks sample $sample clock $clock stop $time]
}

proc noise::pwl {name node points} {
    set lines [list "$name $node 0 pwl("]
    foreach {time value} $points {
        lappend lines [format "+ %.9g %.6g" $time $value]
    }
    lappend lines "+ )"
    return $lines
}

# Inputs step to each offset as its track phase starts.
proc noise::inputs {phases sigma vcm} {
    set ramp 100e-9
    set positive [list 0 [expr {$vcm + [lindex [dict get $phases blocks] 0 0] * $sigma / 2.0}]]
    set negative [list 0 [expr {$vcm - [lindex [dict get $phases blocks] 0 0] * $sigma / 2.0}]]
    set level [lindex [dict get $phases blocks] 0 0]
    foreach block [lrange [dict get $phases blocks] 1 end] {
        lassign $block offset - begin
        foreach {list sign} {positive 1 negative -1} {
            lappend $list $begin [expr {$vcm + $sign * $level * $sigma / 2.0}] \
                [expr {$begin + $ramp}] [expr {$vcm + $sign * $offset * $sigma / 2.0}]
        }
        set level $offset
    }
    return [concat [pwl vinp vinp $positive] [pwl vinn vinn $negative]]
}

# Decisions of the counted cycles, 1 for OUTP, 0 for OUTN, with the held
# differential that each saw and the nominal offset of its block.
proc noise::decisions {data vdd skip nominal per} {
    set cycles [decision::cycles $data $vdd]
    set count [expr {[llength $cycles] - $skip}]
    if {$count != [llength $nominal] * $per} {
        error "noise: expected [expr {[llength $nominal] * $per}] counted decisions, found $count"
    }
    set offsets {}
    set ones {}
    set levels {}
    set undecided 0
    set index 0
    foreach cycle [lrange $cycles $skip end] {
        set result [decision::one $data $vdd {*}$cycle]
        set level [lindex $nominal [expr {$index / $per}]]
        incr index
        switch [dict get $result winner] {
            outp { set one 1 }
            outn { set one 0 }
            default { incr undecided; continue }
        }
        lappend offsets [dict get $result held]
        lappend ones $one
        lappend levels $level
    }
    return [dict create offsets $offsets ones $ones levels $levels undecided $undecided]
}

# Main

proc noise::main {} {
    global env
    variable nets
    variable devices
    variable step
    variable band
    variable longest
    variable offsets
    variable decisions
    variable dropped
    variable check_bands
    variable noise_grid

    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "noise: $name is not set, run this as a command bench under signoff"
        }
    }
    set corner $env(SIGNOFF_CORNER)
    set sizes [table::read sizing/sar_front.sizes]
    set figures [dict create]

    # Operating point of the static case
    set lines [concat [header "noise: static operating point"] [static $corner ""] [list .control \
        "set num_threads=1" op \
        "let tail_level = v([dict get $nets tail])" "let drain_p = i(vholdp)" "let drain_n = i(vholdn)" \
        {echo "tail_level = $&tail_level"} {echo "drain_p = $&drain_p"} {echo "drain_n = $&drain_n"} .endc]]
    set text [simulate noise_op $lines]
    set tail [printed $text tail_level]
    set drain [expr {([printed $text drain_p] + [printed $text drain_n]) / 2.0}]
    dict set figures pair_current_na [expr {$drain * 1e9}]

    # .noise of each pair device into its own drain
    set lines [concat [header "noise: static .noise"] [static $corner $tail] [list .control \
        "set num_threads=1" "set filetype=ascii" \
        "noise v(sensep) vtopp $noise_grid 1" "setplot noise1" "write noise_p.raw all" \
        "noise v(sensen) vtopn $noise_grid 1" "setplot noise3" "write noise_n.raw all" .endc]]
    simulate noise_static $lines

    # Sources, one record long enough for the S-curve
    set phases [phases $sizes]
    set count 4
    while {$count * $step < [dict get $phases stop]} {
        set count [expr {$count * 2}]
    }
    set lowest [expr {1.0 / ($count * $step)}]
    expr {srand([seed [array get env SIGNOFF_SEED] $env(SIGNOFF_HEADER)])}
    set model 0.0
    set capacitance [table::get $sizes cmp_cint]
    set swing [table::get $sizes cmp_swing_$corner]
    set integration [expr {$capacitance * $swing / $drain}]
    foreach side {p n} {
        set raw [read_raw [file join $env(SIGNOFF_DIR) noise_$side.raw]]
        set frequencies [column $raw frequency]
        set device [column $raw [dict get $devices $side]]
        set output [column $raw onoise_spectrum]
        set input [column $raw inoise_spectrum]
        dict set waveforms $side [waveform $frequencies $device $count $step $band]
        dict set spectra $side [dict create frequencies $frequencies device $device]

        # Input-referred density of this device alone, through the gain of
        # the static case
        set referred {}
        foreach density $device total $output base $input {
            lappend referred [expr {$density * $base / $total}]
        }
        set part [integrate $frequencies $referred $integration $lowest]
        set model [expr {$model + $part * $part}]
    }
    set model [expr {sqrt($model)}]
    dict set figures integration_ns [expr {$integration * 1e9}]
    dict set figures model_uvrms [expr {$model * 1e6}]

    # Sources in place: with drains and tail held, each sense must carry its
    # own source's current and nothing of the other's.
    set lines [concat [header "noise: sources in the static case"] [static $corner $tail] [sources $waveforms] \
        [list .control "set num_threads=1" "save v(noisep) v(noisen) i(vholdp) i(vholdn)" \
        "tran $step [expr {400 * $step}] 0 $step" \
        "linearize v(noisep) v(noisen) i(vholdp) i(vholdn)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata attach.data v(noisep) v(noisen) i(vholdp) i(vholdn)" .endc]]
    simulate noise_attach $lines
    set attach [measure::read_columns [file join $env(SIGNOFF_DIR) attach.data] \
        {v(noisep) v(noisen) i(vholdp) i(vholdn)}]
    foreach side {p n} {
        set gain [transfer [dict get $attach v(noise$side)] [dict get $attach i(vhold$side)]]
        dict set figures attach_$side $gain
        dict set transfers $side [expr {$gain * $gain}]
        set rest {}
        foreach source [dict get $attach v(noise$side)] sensed [dict get $attach i(vhold$side)] {
            lappend rest [expr {$sensed - $gain * $source}]
        }
        dict set residues $side $rest
    }

    # The two sources are independent, so a leak is sought in what is left
    # of the other sense once its own source is taken out.
    foreach side {p n} other {n p} {
        set leak [transfer [dict get $attach v(noise$side)] [dict get $residues $other]]
        if {abs($leak) > 0.01} {
            error "noise: the $side source reaches the other drain's sense with a gain of $leak"
        }
    }

    # Injected density against .noise, in bands, from a transient of the
    # sources alone over one whole period, read every half sample
    set half [expr {$step / 2.0}]
    set lines [concat [header "noise: sources alone"] [source noisep noisep [dict get $waveforms p] $step] \
        [source noisen noisen [dict get $waveforms n] $step] [list "rnoisep noisep 0 1" "rnoisen noisen 0 1" \
        .control "set num_threads=1" "tran $half [expr {$count * $step}] 0 $half" \
        "linearize v(noisep) v(noisen)" "set wr_singlescale" "set wr_vecnames" \
        "wrdata sources.data v(noisep) v(noisen)" .endc]]
    simulate noise_sources $lines
    set alone [measure::read_columns [file join $env(SIGNOFF_DIR) sources.data] {v(noisep) v(noisen)}]
    set errors {}
    foreach side {p n} {
        set spectrum [periodogram [lrange [dict get $alone v(noise$side)] 0 [expr {2 * $count - 1}]] $half]
        set frequencies [dict get $spectra $side frequencies]
        set device [dict get $spectra $side device]
        foreach range $check_bands {
            lassign $range low high
            set bins {}
            foreach pair $spectrum {
                lassign $pair frequency -
                if {$frequency >= $low && $frequency < $high} {
                    lappend bins $frequency
                }
            }
            set expected [lmap density [densities_at $frequencies $device $bins] {expr {$density * $density}}]
            set expected [expr {[tcl::mathop::+ {*}$expected] / [llength $expected]}]
            set injected [expr {[dict get $transfers $side] * [measure::band_mean $spectrum $low $high]}]
            set error [expr {100.0 * abs($injected / $expected - 1.0)}]
            dict set figures psd_${side}_[format %.0f [expr {$low / 1e3}]]k_pct $error
            lappend errors $error
        }
    }
    dict set figures psd_error_pct [measure::greatest $errors]

    # S-curve. A charge tolerance of 1e-13 C takes a quarter of the Newton
    # iterations off a decision. With the sources at zero it put all but one
    # of 36 decisions at 20 uV to 60 uV on the right side, where 1e-12 C put
    # 4 of 24 at 40 uV and 60 uV on the wrong one. A current tolerance of
    # 1e-10 A saved as much again but stopped the run at ff with a timestep
    # too small at the bias node.
    set vdd [table::get $sizes vdd]
    set lines [concat [header "noise: S-curve of the comparator in sar_front"] \
        [circuit [pwl vclock cmpclk [dict get $phases clock]]] \
        [pwl vsample sample [dict get $phases sample]] \
        [inputs $phases $model [table::get $sizes vcm]] \
        [sources $waveforms] \
        [list .control "set num_threads=1" "option reltol=1e-5 chgtol=1e-13" \
        "save v(vdd) v(cmpclk) v(outp) v(outn) v([dict get $nets top_p]) v([dict get $nets top_n])" \
        "tran 1n [dict get $phases stop] 0 $longest" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata scurve.data v(vdd) v(cmpclk) v(outp) v(outn) v([dict get $nets top_p]) v([dict get $nets top_n])" .endc]]
    simulate noise_scurve $lines
    set data [measure::read_columns [file join $env(SIGNOFF_DIR) scurve.data] \
        [list v(vdd) v(cmpclk) v(outp) v(outn) v([dict get $nets top_p]) v([dict get $nets top_n])]]
    set result [decisions $data $vdd $dropped $offsets $decisions]
    dict set figures undecided [dict get $result undecided]

    # Share of ones and mean held differential at each nominal offset
    set index 0
    foreach share [measure::shares [dict get $result levels] [dict get $result ones]] {
        incr index
        lassign $share level count ones
        set held {}
        foreach offset [dict get $result offsets] nominal [dict get $result levels] {
            if {$nominal == $level} {
                lappend held $offset
            }
        }
        dict set figures offset_${index}_uv [expr {[tcl::mathop::+ {*}$held] / [llength $held] * 1e6}]
        dict set figures share_$index [expr {double($ones) / $count}]
    }
    if {[dict get $result undecided] == 0} {
        set fitted [measure::probit_fit [dict get $result offsets] [dict get $result ones]]
        dict set figures centre_uv [expr {[dict get $fitted centre] * 1e6}]
        dict set figures noise_uvrms [expr {[dict get $fitted sigma] * 1e6}]
        dict set figures model_ratio [expr {[dict get $fitted sigma] / $model}]
    } else {
        puts "noise: [dict get $result undecided] decisions were not taken while CMPCLK was high, so no S-curve fit"
    }

    measure::print $figures
}

# Gain of a sensed current against its source, by least squares after the
# means are taken out.
proc noise::transfer {source sensed} {
    if {[llength $source] != [llength $sensed] || [llength $source] < 10} {
        error "noise: a source and its sense need ten samples or more of equal count"
    }
    set source_mean [expr {[tcl::mathop::+ {*}$source] / [llength $source]}]
    set sensed_mean [expr {[tcl::mathop::+ {*}$sensed] / [llength $sensed]}]
    set product 0.0
    set square 0.0
    foreach x $source y $sensed {
        set product [expr {$product + ($x - $source_mean) * ($y - $sensed_mean)}]
        set square [expr {$square + ($x - $source_mean) * ($x - $source_mean)}]
    }
    if {[tcl::mathfunc::min {*}$source] == [tcl::mathfunc::max {*}$source]} {
        error "noise: the source does not move"
    }
    return [expr {$product / $square}]
}

measure::run_script [info script] noise::main
