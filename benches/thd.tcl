source [file join [file dirname [info script]] noise.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

namespace eval thd {
    # Inner nets and devices of the schematic. The extracted netlist is flat
    # and names them differently.
    variable layout {
        top_p xdut.vtop_p top_n xdut.vtop_n
        switch_p xdut.xsw_p switch_n xdut.xsw_n
        array_p xdut.xcdac_p array_n xdut.xcdac_n
        gate gate device xmswitch.nsg13_hv_nmos
    }

    # Input and timeline. The operating point leaves the bootstrap
    # capacitor full, so a short first hold replaces the dropped conversion.
    variable amplitude 1.5
    variable edge 2e-9
    variable first_hold 1e-6
    variable harmonics {2 3 4 5 6 7 8 9}
    variable options {samples 32 dropped 0 reltol ""}

    # The record splits into parts that run side by side, each from its own
    # short first hold.
    variable parts 2

    # kT/C sources. Each sample's source runs in a window that ends as its
    # switch opens, and the window's samples are breakpoints, so the steps
    # stay short there and nowhere else. The held sample remembers the
    # last few time constants of the top-plate network.
    variable step 2e-9
    variable band 125e6
    variable window_least 40e-9
    variable window_taus 3
    variable shortest_record 2e-6
    variable noise_grid {dec 20 1k 10g}

    # Source check in the static case, on a record of its own after a
    # lead-in that lets the top-plate network settle
    variable check_count 512
    variable lead 64
    variable check_bands {{1e6 5e6} {5e6 2e7} {2e7 5e7} {5e7 1.2e8}}

    variable boltzmann 1.380649e-23
}

# Timeline

# The largest bin below count / 2, coprime with count, whose harmonics
# fold onto bins of their own, apart from DC, the tone and Nyquist
proc thd::bin {count harmonics} {
    if {![string is integer -strict $count] || $count < 4} {
        error "thd: a record needs an integer count of 4 samples or more, not $count"
    }
    for {set bin [expr {($count - 1) / 2}]} {$bin >= 1} {incr bin -1} {
        if {[gcd $bin $count] != 1} {
            continue
        }
        set taken [list 0 $bin]
        if {$count % 2 == 0} {
            lappend taken [expr {$count / 2}]
        }
        foreach harmonic $harmonics {
            set folded [expr {($harmonic * $bin) % $count}]
            set folded [expr {min($folded, $count - $folded)}]
            if {$folded in $taken} {
                break
            }
            lappend taken $folded
        }
        if {[llength $taken] == [llength $harmonics] + 2 + ($count % 2 == 0)} {
            return $bin
        }
    }
    error "thd: no bin of $count samples keeps harmonics [join $harmonics {, }] apart"
}

proc thd::gcd {a b} {
    while {$b != 0} {
        set next [expr {$a % $b}]
        set a $b
        set b $next
    }
    return $a
}

# SAMPLE rises first after the first hold and falls t_track later, once a
# period. The fall and rise times are the edges' midpoints. Each held sample
# is read hold_read after its fall, and the first dropped ones are not read.
proc thd::schedule {count dropped first period track edge hold_read} {
    foreach {name value} [list first $first period $period track $track edge $edge hold_read $hold_read] {
        if {[measure::number $value] eq "" || $value <= 0} {
            error "thd: the schedule's $name must be a number above zero, not $value"
        }
    }
    foreach {name value} [list count $count dropped $dropped] {
        if {![string is integer -strict $value] || $value < 0} {
            error "thd: the schedule's $name must be a whole number, not $value"
        }
    }
    if {$count < 1} {
        error "thd: the schedule needs one sample or more"
    }
    if {$edge >= $track || $edge >= $first} {
        error "thd: an edge of $edge s does not fit a track of $track s and a first hold of $first s"
    }
    if {$hold_read + $edge / 2.0 >= $period - $track} {
        error "thd: a read $hold_read s after the fall does not fit the hold of [format %.6g [expr {$period - $track}]] s"
    }
    set rises {}
    set falls {}
    set reads {}
    for {set index 0} {$index < $dropped + $count} {incr index} {
        set rise [expr {$first + $index * $period}]
        lappend rises $rise
        lappend falls [expr {$rise + $track}]
        if {$index >= $dropped} {
            lappend reads [expr {$rise + $track + $hold_read}]
        }
    }
    set sample [concat pulse 0 @vdd [lmap value [list [expr {$first - $edge / 2.0}] $edge $edge [expr {$track - $edge}] $period] {
        format %.9g $value
    }]]
    return [dict create rises $rises falls $falls reads $reads \
        counted [lrange $falls $dropped end] stop [expr {[lindex $reads end] + 10e-9}] sample $sample]
}

# Held samples

# Differential values at the read times, from the top plates' columns
proc thd::held {data reads top_p top_n} {
    foreach name [list time v($top_p) v($top_n)] {
        if {![dict exists $data $name]} {
            error "thd: the data has no column $name"
        }
    }
    set times [dict get $data time]
    set positive [dict get $data v($top_p)]
    set negative [dict get $data v($top_n)]
    set last [expr {[llength $times] - 1}]
    set values {}
    set index 0
    set previous ""
    foreach time $reads {
        if {[measure::number $time] eq ""} {
            error "thd: the read time $time is not a number"
        }
        if {$previous ne "" && $time <= $previous} {
            error "thd: the read times do not rise at $time s"
        }
        set previous $time
        if {$time < [lindex $times 0] || $time > [lindex $times end]} {
            error "thd: the read at $time s lies outside the data, [lindex $times 0] to [lindex $times end] s"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] <= $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set share [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
        set p [expr {[lindex $positive $index] + $share * ([lindex $positive $index+1] - [lindex $positive $index])}]
        set n [expr {[lindex $negative $index] + $share * ([lindex $negative $index+1] - [lindex $negative $index])}]
        lappend values [expr {$p - $n}]
    }
    return $values
}

# One line a sample: its index, read time and held differential
proc thd::write_samples {path reads values} {
    set channel [open $path w]
    puts $channel "# sample read_s held_v"
    set index 0
    foreach time $reads value $values {
        puts $channel [format "%d %.9e %.12e" $index $time $value]
        incr index
    }
    close $channel
}

proc thd::read_samples {path} {
    if {![file readable $path]} {
        error "thd: no samples file at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || [lindex $fields 0] ne [llength $values]
                || [measure::number [lindex $fields 1]] eq "" || [measure::number [lindex $fields 2]] eq ""} {
            error "thd: $path line $number is not a sample: $line"
        }
        lappend values [lindex $fields 2]
    }
    if {[llength $values] == 0} {
        error "thd: $path holds no samples"
    }
    return $values
}

# Top-plate network

# Units of the DAC array on TOP, counted for each bottom net as the DAC
# names it. A bottom on one of the DAC's ports is a supply of the bench.
proc thd::groups {path} {
    set cells [noise::subcircuits thd $path]
    foreach cell {cdac cdac_array} {
        if {![dict exists $cells $cell]} {
            error "thd: the netlist $path has no subcircuit $cell"
        }
    }

    # Units
    set units [dict create]
    foreach line [dict get $cells cdac_array lines] {
        set fields [regexp -all -inline {\S+} [string toupper $line]]
        if {[lindex $fields 3] ne "CAP_CMIM"} {
            continue
        }
        lassign $fields - first second
        if {$first eq "TOP" && $second ne "TOP"} {
            dict incr units $second
        } elseif {$second eq "TOP" && $first ne "TOP"} {
            dict incr units $first
        }
    }
    if {[dict size $units] == 0} {
        error "thd: the netlist's cdac_array has no cap_cmim on TOP"
    }

    # Pins to the DAC's nets
    set instances {}
    foreach line [dict get $cells cdac lines] {
        set fields [regexp -all -inline {\S+} [string toupper $line]]
        if {[lindex $fields end] eq "CDAC_ARRAY"} {
            lappend instances [lrange $fields 1 end-1]
        }
    }
    if {[llength $instances] != 1} {
        error "thd: cdac holds [llength $instances] cdac_array instances, expected one"
    }
    set nets [lindex $instances 0]
    set pins [dict get $cells cdac_array ports]
    if {[llength $nets] != [llength $pins]} {
        error "thd: cdac's cdac_array instance joins [llength $nets] nets to [llength $pins] pins"
    }
    set ports [dict get $cells cdac ports]
    set groups [dict create]
    set total 0
    dict for {pin count} $units {
        set net [lindex $nets [lsearch -exact $pins $pin]]
        incr total $count
        if {$net ni $ports} {
            dict set groups [string tolower $net] $count
        }
    }
    return [dict create groups $groups total $total]
}

# The held quantity of one side, the units' charge over Ct: the top plate
# less the weighted bottom plates. A source or .noise on it gives the
# charge that stays on the top plate when its switch opens.
proc thd::held_probe {name top array network} {
    set total [dict get $network total]
    set terms {}
    dict for {net count} [dict get $network groups] {
        lappend terms "$count * v($array.$net)"
    }
    return "b$name $name 0 v = v($top) - ([join $terms { + }]) / $total"
}

# Gate drive and opening

# bootsw alone at three inputs on Ct, a short hold and one track phase
proc thd::drive_deck {inputs first track edge} {
    variable layout
    set device [dict get $layout device]
    set gate [dict get $layout gate]
    set fall [expr {$first + $track}]
    set lines [concat [noise::header "thd: gate drive and opening of the switch"] [list \
        ".include $::env(SIGNOFF_NETLIST)" ".include [file normalize sizing/sar_front.sizes]" \
        "vvdd vdd 0 {vdd}" "vvcm vcm 0 {vcm}" \
        [format "vsample sample 0 pwl(0 0 %.9g 0 %.9g {vdd} %.9g {vdd} %.9g 0)" \
            [expr {$first - $edge / 2}] [expr {$first + $edge / 2}] [expr {$fall - $edge / 2}] [expr {$fall + $edge / 2}]]]]
    set saves {}
    set index 0
    foreach input $inputs {
        lappend lines "vin$index in$index 0 $input" "xdrive$index in$index out$index sample vdd 0 bootsw" \
            "cload$index out$index vcm {cdac_ct}"
        lappend saves "gate$index" "g$index"
        incr index
    }
    set vectors {}
    set names {}
    for {set index 0} {$index < [llength $inputs]} {incr index} {
        lappend vectors v(xdrive$index.$gate) v(in$index) @n.xdrive$index.$device\[gds\]
        lappend names "let gate$index = v(xdrive$index.$gate) - v(in$index)" "let g$index = @n.xdrive$index.$device\[gds\]"
    }
    return [concat $lines [list .control "set num_threads=1" "save [join $vectors]" \
        [format "tran 1n %.9g" [expr {$fall + 30e-9}]]] $names \
        [list "set wr_singlescale" "set wr_vecnames" "wrdata drive.data $saves" .endc]]
}

# Drive, conductance and opening delay at each input: the drive and
# conductance just before SAMPLE falls, and the delay from its fall to the
# conductance's fall through half.
proc thd::opening {data inputs fall floor} {
    set times [dict get $data time]
    set result {}
    set index 0
    foreach input $inputs {
        foreach name [list gate$index g$index] {
            if {![dict exists $data $name]} {
                error "thd: the drive data has no column $name"
            }
        }
        set before [expr {$fall - 1e-9}]
        set drive [measure::at $times [dict get $data gate$index] $before]
        set conductance [measure::at $times [dict get $data g$index] $before]
        if {$conductance < $floor} {
            lappend result [dict create input $input drive $drive conductance $conductance delay 0.0 shut 1]
            incr index
            continue
        }
        set open [measure::crossing $times [dict get $data g$index] [expr {$conductance / 2}] fall $before [lindex $times end]]
        if {$open eq ""} {
            error "thd: the switch at $input V does not open after SAMPLE falls"
        }
        lappend result [dict create input $input drive $drive conductance $conductance delay [expr {$open - $fall}] shut 0]
        incr index
    }
    return $result
}

# Opening delay at an input, interpolated between the drive deck's inputs
# and held at the ends
proc thd::delay_at {openings input} {
    set inputs [lmap entry $openings {dict get $entry input}]
    set delays [lmap entry $openings {dict get $entry delay}]
    if {$input <= [lindex $inputs 0]} {
        return [lindex $delays 0]
    }
    if {$input >= [lindex $inputs end]} {
        return [lindex $delays end]
    }
    return [measure::at $inputs $delays $input]
}

# Static case

# The block and its supplies
proc thd::block {} {
    global env
    return [list ".include $env(SIGNOFF_NETLIST)" ".include [file normalize sizing/sar_front.sizes]" \
        "vvdd vdd 0 {vdd}" "vvref vref 0 {vref}" "vvcm vcm 0 {vcm}" "ibias vdd ibias {cmp_ibias}"]
}

# sar_front in track at VCM with both switch gates held at their track
# drive, the top plates' held quantities probed, and a current probe across
# each switch for .noise. Every deck of sar_front goes straight to gmin
# stepping for its operating point, since at ff the direct iteration leaves
# SPARSE an ordering with nine times the fill-in, which made the source
# check 2.8 times slower.
proc thd::static {network drive} {
    variable layout
    set lines [concat [block] [list "vsample sample 0 {vdd}" "vclock cmpclk 0 0" "ven en 0 0" "vdir dir 0 0" \
        "vinp inp 0 {vcm}" "vinn inn 0 {vcm}" \
        "xdut inp inn vdd 0 vref vcm ibias sample cmpclk [lrepeat 11 en] [lrepeat 11 dir] outp outn sar_front"]]
    foreach side {p n} {
        set switch [dict get $layout switch_$side]
        set top [dict get $layout top_$side]
        lappend lines "vgate$side $switch.[dict get $layout gate] in$side $drive" \
            "iprobe$side in$side $top dc 0 ac 1" \
            [held_probe held$side $top [dict get $layout array_$side] $network]
    }
    return $lines
}

# Sources

# Record length: a power of two of steps, long enough for a piece of its
# own in every window and for lines well below the top-plate network's
# corner
proc thd::record_count {windows window} {
    variable step
    variable shortest_record
    set count 4
    while {$count * $step < max($shortest_record, $windows * $window)} {
        set count [expr {$count * 2}]
    }
    return $count
}

# Corners of each side's source in the windows. Both sides share one grid
# of steps, so that their breakpoints coincide, and each window's grid ends
# at the later of the two openings. A side keeps its source up to its own
# switch's opening and drops to zero 0.1 ns later. Each window takes its own
# piece of the record. The pieces of all total windows spread evenly over
# the record, and a part's windows take theirs from its first window on.
proc thd::windows {openings records window first total} {
    variable step
    set length [expr {int(round($window / $step))}]
    set count [llength [dict get $records p]]
    if {$total * $length > $count} {
        error "thd: $total windows of $length steps need more than the record's $count steps"
    }
    set corners [dict create p {} n {}]
    set index 0
    set previous ""
    foreach opening $openings {
        set end [tcl::mathfunc::max {*}[dict values $opening]]
        set start [expr {$end - $length * $step}]
        if {$previous ne "" && $start <= $previous + 1e-9} {
            error "thd: the window ending at $end s overlaps the one before"
        }
        set previous $end
        set offset [expr {($first + $index) * $count / $total}]
        foreach side {p n} {
            set open [dict get $opening $side]
            if {$open < $start + $step} {
                error "thd: the $side switch opens at $open s, before its window has begun"
            }
            set record [dict get $records $side]
            set value 0.0
            dict lappend corners $side $start 0.0
            for {set j 1} {$start + $j * $step < $open - 1e-12} {incr j} {
                set value [lindex $record [expr {($offset + $j) % $count}]]
                dict lappend corners $side [expr {$start + $j * $step}] $value
            }
            set next [lindex $record [expr {($offset + $j) % $count}]]
            set share [expr {($open - $start - ($j - 1) * $step) / $step}]
            dict lappend corners $side $open [expr {$value + $share * ($next - $value)}] [expr {$open + 0.1e-9}] 0.0
        }
        incr index
    }
    return $corners
}

# Figures

proc thd::ktc_model {temperature capacitance} {
    variable boltzmann
    foreach {name value} [list temperature $temperature capacitance $capacitance] {
        if {[measure::number $value] eq ""} {
            error "thd: the $name $value is not a number"
        }
    }
    if {$capacitance <= 0 || $temperature <= -273.15} {
        error "thd: kT/C needs a capacitance above zero and a temperature above absolute zero"
    }
    return [expr {sqrt($boltzmann * ($temperature + 273.15) / $capacitance)}]
}

# Injected density of the held quantity against its .noise in each band,
# in percent
proc thd::band_errors {spectrum frequencies densities bands} {
    set errors {}
    foreach range $bands {
        lassign $range low high
        set bins {}
        foreach pair $spectrum {
            lassign $pair frequency -
            if {$frequency >= $low && $frequency < $high} {
                lappend bins $frequency
            }
        }
        if {[llength $bins] == 0} {
            error "thd: no line of the record lies in the band from $low to $high Hz"
        }
        set expected [lmap density [noise::densities_at $frequencies $densities $bins] {expr {$density * $density}}]
        set expected [expr {[tcl::mathop::+ {*}$expected] / [llength $expected]}]
        lappend errors [expr {100.0 * abs([measure::band_mean $spectrum $low $high] / $expected - 1.0)}]
    }
    return $errors
}

# Frequency where a density falls to half its power at the lowest
# frequency, on the log-log grid
proc thd::corner {frequencies densities} {
    set half [expr {[lindex $densities 0] / sqrt(2.0)}]
    set previous_frequency ""
    foreach frequency $frequencies density $densities {
        if {$density <= $half} {
            if {$previous_frequency eq ""} {
                error "thd: the density starts below half its power"
            }
            set share [expr {log($half / $previous_density) / log($density / $previous_density)}]
            return [expr {$previous_frequency * ($frequency / $previous_frequency) ** $share}]
        }
        set previous_frequency $frequency
        set previous_density $density
    }
    error "thd: the density does not fall to half its power by [lindex $frequencies end] Hz"
}

# Standard deviation of a record
proc thd::spread {values} {
    set values [measure::doubles thd::spread values $values]
    if {[llength $values] < 2} {
        error "thd: a spread needs two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# Decks

# Folder of one ngspice run inside the run folder
proc thd::folder {name} {
    global env
    return [file join $env(SIGNOFF_DIR) $name]
}

# Runs decks side by side, one ngspice each in a folder of its own, and
# returns their logs by name. ngspice's exit status misses some errors, so
# each log is searched for them too.
proc thd::simulate {decks} {
    set runs [dict create]
    dict for {name lines} $decks {
        set directory [folder $name]
        file delete -force $directory
        file mkdir $directory
        set deck [file join $directory $name.sp]
        set channel [open $deck w]
        puts $channel [join [concat $lines {.end}] \n]
        close $channel
        set log [file join $directory $name.log]
        dict set runs $name [list [open [list | sh -c "cd '$directory' && exec ngspice -b '$deck' >'$log' 2>&1"] r] $deck $log]
    }
    set logs [dict create]
    set failures {}
    dict for {name run} $runs {
        lassign $run channel deck log
        set status [catch {close $channel} message]
        set text ""
        if {[file readable $log]} {
            set file [open $log r]
            set text [read $file]
            close $file
        }
        if {$status || [regexp -line {^(Error|.*\yerror:|.*Simulation interrupted|.*doAnalyses: )} $text line]} {
            set detail [expr {[info exists line] ? $line : $message}]
            lappend failures "ngspice failed on [file tail $deck] ($detail), see $log"
            unset -nocomplain line
        }
        dict set logs $name $text
    }
    if {[llength $failures] > 0} {
        error "thd: [join $failures {; }]"
    }
    return $logs
}

# .noise of the static case, each side's held quantity against the current
# probe across its switch, and the switches' gds for the kit's channel
# noise
proc thd::noise_deck {network drive} {
    variable layout
    variable noise_grid
    set lines [concat [noise::header "thd: static case"] [static $network $drive] [list .control \
        "set num_threads=1" "option noopiter" "set filetype=ascii" op]]
    foreach side {p n} {
        lappend lines "let gds_$side = @n.[dict get $layout switch_$side].[dict get $layout device]\[gds\]" \
            "echo \"gds_$side = \$&gds_$side\""
    }
    foreach side {p n} plot {noise1 noise3} {
        lappend lines "noise v(held$side) iprobe$side $noise_grid 1" "setplot $plot" \
            "write thd_noise_$side.raw onoise_spectrum inoise_spectrum onoise_n.[dict get $layout switch_$side].[dict get $layout device]"
    }
    lappend lines .endc
    return $lines
}

# Both sources in the static case over one whole record after the lead-in,
# PWL sources like those of the windows, read every half step
proc thd::check_deck {network drive records} {
    variable layout
    variable step
    variable lead
    set count [llength [dict get $records p]]
    set half [expr {$step / 2.0}]
    set lines [concat [noise::header "thd: sources in the static case"] [static $network $drive]]
    foreach side {p n} {
        set record [dict get $records $side]
        set points {}
        set index 0
        foreach value [concat [lrange $record end-[expr {$lead - 1}] end] $record [lindex $record 0]] {
            lappend points [expr {$index * $step}] $value
            incr index
        }
        lappend lines {*}[noise::pwl vktc$side ktc$side $points] \
            "gktc$side in$side [dict get $layout top_$side] ktc$side 0 1"
    }
    return [concat $lines [list .control "set num_threads=1" "option noopiter" "save v(heldp) v(heldn)" \
        [format "tran %.9g %.9g 0 %.9g" $half [expr {($lead + $count) * $step}] $half] \
        "linearize v(heldp) v(heldn)" "set wr_singlescale" "set wr_vecnames" \
        "wrdata thd_check.data v(heldp) v(heldn)" .endc]]
}

# Conversions of one part of the record from its own short first hold. The
# input's phase and the sources' windows are those of the part's place in
# the whole record. IBIAS gets 10 pF to VSS: its node is a diode on 95 nA
# with a few fF, which rings under the trapezoidal rule at the hold's steps
# of 1 us, and one run stopped there with too small a time step at the
# next SAMPLE edge.
proc thd::held_deck {name title schedule frequency phase corners vdd reltol} {
    variable layout
    variable amplitude
    set top_p [dict get $layout top_p]
    set top_n [dict get $layout top_n]
    set sample [string map [list @vdd $vdd] [dict get $schedule sample]]
    set lines [concat [noise::header $title] [block] [list "cbias ibias 0 10p" \
        "vclock cmpclk 0 0" "ven en 0 0" "vdir dir 0 0" \
        "vsample sample 0 [lindex $sample 0]([lrange $sample 1 end])" \
        [format "vinp inp 0 sin({vcm} %.9g %.12g 0 0 %.9g)" $amplitude $frequency $phase] \
        [format "vinn inn 0 sin({vcm} %.9g %.12g 0 0 %.9g)" [expr {-$amplitude}] $frequency $phase] \
        "xdut inp inn vdd 0 vref vcm ibias sample cmpclk [lrepeat 11 en] [lrepeat 11 dir] outp outn sar_front" \
        "rbleedp $top_p vcm 1e12" "rbleedn $top_n vcm 1e12"]]
    foreach side {p n} {
        lappend lines {*}[noise::pwl vktc$side ktc$side [dict get $corners $side]] \
            "gktc$side in$side [dict get $layout top_$side] ktc$side 0 1"
    }
    lappend lines .control "set num_threads=1" "option noopiter"
    if {$reltol ne ""} {
        lappend lines "option reltol=$reltol"
    }
    return [concat $lines [list "save v($top_p) v($top_n)" [format "tran 1u %.12g" [dict get $schedule stop]] \
        "set wr_singlescale" "set wr_vecnames" "wrdata $name.data v($top_p) v($top_n)" .endc]]
}

# Main

# Figures of each side's .noise: the held quantity's noise integrated over
# the grid and over the lines that a record carries, the switch's share,
# the corner of the held density, and the kit's channel noise at the lowest
# frequency against 4kT·gds, where a fully-on device could read low or
# negative
proc thd::noise_figures {raw side gds kt lowest} {
    variable layout
    variable band
    set frequencies [noise::column $raw frequency]
    set output [noise::column $raw onoise_spectrum]
    set input [noise::column $raw inoise_spectrum]
    set own [noise::column $raw onoise_n.[dict get $layout switch_$side].[dict get $layout device]]
    set carried {}
    for {set k 1} {$k * $lowest <= $band * (1 + 1e-9)} {incr k} {
        lappend carried [expr {$k * $lowest}]
    }
    set power 0.0
    foreach density [noise::densities_at $frequencies $output $carried] {
        set power [expr {$power + $density * $density * $lowest}]
    }
    set referred [expr {[lindex $own 0] * [lindex $input 0] / [lindex $output 0]}]
    return [dict create frequencies $frequencies output $output input $input \
        total [noise::integrate $frequencies $output 0 [lindex $frequencies 0]] \
        switch [noise::integrate $frequencies $own 0 [lindex $frequencies 0]] \
        carried [expr {sqrt($power)}] corner [corner $frequencies $output] \
        ratio [expr {$referred * $referred / (4.0 * $kt * $gds)}]]
}

# Root mean square of the two sides' figures
proc thd::rms {values} {
    return [expr {sqrt([tcl::mathop::+ {*}[lmap value $values {expr {$value * $value}}]] / [llength $values])}]
}

proc thd::main {args} {
    global env
    variable layout
    variable options
    variable amplitude
    variable edge
    variable first_hold
    variable harmonics
    variable parts
    variable step
    variable band
    variable window_least
    variable window_taus
    variable check_count
    variable lead
    variable check_bands
    variable boltzmann

    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "thd: $name is not set, run this as a command bench under signoff"
        }
    }
    if {[llength $args] % 2 != 0} {
        error "thd: options come in pairs, [join [dict keys $options] {, }]"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "thd: unknown option $name, expected [join [dict keys $options] {, }]"
        }
    }
    set settings [dict merge $options $args]
    set count [dict get $settings samples]
    set dropped [dict get $settings dropped]
    set reltol [dict get $settings reltol]
    if {$reltol ne "" && ([measure::number $reltol] eq "" || $reltol <= 0)} {
        error "thd: reltol must be a number above zero, not $reltol"
    }

    set sizes [table::read sizing/sar_front.sizes]
    foreach name {vdd vcm vin_low vin_high fs t_track t_hold_read cdac_ct} {
        set $name [table::get $sizes $name]
    }
    set period [expr {1.0 / $fs}]
    set bin [bin $count $harmonics]
    if {$count % $parts != 0} {
        error "thd: $count samples do not split into $parts parts"
    }
    set per [expr {$count / $parts}]
    set frequency [expr {double($bin) / $count * $fs}]
    set network [groups $env(SIGNOFF_NETLIST)]
    set figures [dict create samples $count bin $bin]

    # Gate drive and opening delay
    set inputs [list $vin_low $vcm $vin_high]
    simulate [dict create thd_drive [drive_deck $inputs $first_hold $t_track $edge]]
    # A switch whose time constant on Ct outlasts the track phase does not
    # track, as with a bootstrap capacitor far too small. Its noise window
    # then ends at SAMPLE's fall, and the held samples show the rest.
    set openings [opening [measure::read_columns [file join [folder thd_drive] drive.data]] \
        $inputs [expr {$first_hold + $t_track}] [expr {$cdac_ct / $t_track}]]
    set drive [dict get [lindex $openings 1] drive]
    dict set figures drive_v $drive
    set shut 0
    foreach entry $openings name {low mid high} {
        if {[dict get $entry shut]} {
            incr shut
        } else {
            dict set figures open_${name}_ns [expr {[dict get $entry delay] * 1e9}]
        }
    }
    dict set figures shut_inputs $shut

    # .noise of the static case
    set text [dict get [simulate [dict create thd_static [noise_deck $network $drive]]] thd_static]
    set kt [expr {$boltzmann * ($env(SIGNOFF_TEMP) + 273.15)}]
    set lowest [expr {1.0 / ($check_count * $step)}]
    foreach side {p n} {
        set raw [noise::read_raw [file join [folder thd_static] thd_noise_$side.raw]]
        dict set spectra $side [noise_figures $raw $side [noise::printed $text gds_$side] $kt $lowest]
        dict set figures switch_noise_ratio_$side [dict get $spectra $side ratio]
    }
    foreach {name key} {ktc_uvrms total ktc_switch_uvrms switch ktc_band_uvrms carried} {
        dict set figures $name [expr {[rms [lmap side {p n} {dict get $spectra $side $key}]] * 1e6}]
    }
    dict set figures ktc_model_uvrms [expr {[ktc_model $env(SIGNOFF_TEMP) $cdac_ct] * 1e6}]

    # Windows of at least three of the held density's time constants, so
    # that the held sample keeps nearly all of its variance
    set tau [expr {1.0 / (2.0 * acos(-1) * [measure::least [lmap side {p n} {dict get $spectra $side corner}]])}]
    set window [expr {$step * ceil(max($window_least, $window_taus * $tau) / $step - 1e-9)}]
    dict set figures tau_ns [expr {$tau * 1e9}]
    dict set figures window_ns [expr {$window * 1e9}]
    dict set figures window_share [expr {1.0 - exp(-2.0 * $window / $tau)}]

    # Sources, a record for the windows and a shorter one for the check
    expr {srand([noise::seed [array get env SIGNOFF_SEED] $env(SIGNOFF_HEADER)])}
    set record_count [record_count $count $window]
    foreach side {p n} {
        dict with spectra $side {
            dict set records $side [noise::waveform $frequencies $input $record_count $step $band]
            dict set checked $side [noise::waveform $frequencies $input $check_count $step $band]
        }
    }
    dict set figures record_us [expr {$record_count * $step * 1e6}]

    # Parts of the record, each with its windows ending where its switches
    # open at that sample's input
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set decks [dict create thd_check [check_deck $network $drive $checked]]
    set schedules {}
    for {set part 0} {$part < $parts} {incr part} {
        set offset [expr {$part * $per * $period}]
        set schedule [schedule $per $dropped $first_hold $period $t_track $edge $t_hold_read]
        set ends {}
        foreach fall [dict get $schedule counted] {
            set input [expr {$amplitude * sin($omega * ($fall + $offset))}]
            lappend ends [dict create p [expr {$fall + [delay_at $openings [expr {$vcm + $input}]]}] \
                n [expr {$fall + [delay_at $openings [expr {$vcm - $input}]]}]]
        }
        set corners [windows $ends $records $window [expr {$part * $per}] $count]
        set phase [expr {fmod(360.0 * $frequency * $offset, 360.0)}]
        dict set decks thd_held$part [held_deck thd_held$part "thd: held differential sample, part [expr {$part + 1}] of $parts, $count samples at bin $bin" \
            $schedule $frequency $phase $corners $vdd $reltol]
        lappend schedules $schedule
    }
    simulate $decks

    # Source check
    set check [measure::read_columns [file join [folder thd_check] thd_check.data] {v(heldp) v(heldn)}]
    set first [expr {2 * $lead}]
    set last [expr {$first + 2 * $check_count - 1}]
    set errors {}
    set held {}
    foreach side {p n} {
        set values [lrange [dict get $check v(held$side)] $first $last]
        if {[llength $values] != 2 * $check_count} {
            error "thd: the source check holds [llength $values] points of one record, expected [expr {2 * $check_count}]"
        }
        lappend held [spread $values]
        set spectrum [noise::periodogram $values [expr {$step / 2.0}]]
        foreach error [band_errors $spectrum [dict get $spectra $side frequencies] \
                [dict get $spectra $side output] $check_bands] range $check_bands {
            dict set figures psd_${side}_[format %.0f [expr {[lindex $range 0] / 1e6}]]m_pct $error
            lappend errors $error
        }
    }
    dict set figures psd_error_pct [measure::greatest $errors]
    dict set figures held_uvrms [expr {[rms $held] * 1e6}]

    # Held samples
    set top_p [dict get $layout top_p]
    set top_n [dict get $layout top_n]
    set values {}
    set reads {}
    set part 0
    foreach schedule $schedules {
        set data [measure::read_columns [file join [folder thd_held$part] thd_held$part.data] [list v($top_p) v($top_n)]]
        lappend values {*}[held $data [dict get $schedule reads] $top_p $top_n]
        lappend reads {*}[lmap time [dict get $schedule reads] {expr {$time + $part * $per * $period}}]
        incr part
    }
    write_samples [file join $env(SIGNOFF_DIR) thd_samples.txt] $reads $values

    set result [spectrum::thd $values $bin $harmonics]
    dict set figures thd_dbc [dict get $result thd_dbc]
    dict set figures fundamental_v [dict get $result fundamental]
    dict for {harmonic level} [dict get $result harmonics] {
        dict set figures h${harmonic}_dbc $level
    }
    measure::print $figures
}

measure::run_script [info script] {thd::main {*}$argv}
