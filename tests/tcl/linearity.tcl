source tests/harness.tcl
source benches/linearity.tcl
source sizing/spice.tcl

set sizes [table::read sizing/sar_front.sizes]
set lsb [table::get $sizes lsb]
set range [expr {[table::get $sizes vin_high] - [table::get $sizes vin_low]}]
set decoder {512 256 128 64 64 32 16 8 4 2 1}
set groups {10 9 8 7 6 5 4 3 2 1 0}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Steps in V of groups that hold their nominal units plus the given
# changes, one LSB a unit
proc steps {changes} {
    global decoder groups lsb
    set result {}
    foreach weight $decoder group $groups {
        set change [expr {[dict exists $changes $group] ? [dict get $changes $group] : 0}]
        lappend result [expr {($weight + $change) * $lsb}]
    }
    return $result
}

proc loop {changes {low ""} {high ""}} {
    global decoder range lsb
    if {$low eq ""} {
        set low -$range
        set high $range
    }
    linearity::figures [steps $changes] $decoder $low $high $lsb
}

proc rounded {figures names} {
    lmap name $names {format %.3f [dict get $figures $name]}
}

# Decoder weights

harness::case decoder/sar_logic {linearity::decoder_weights benches/sar_logic.v} $decoder
harness::case decoder/sizing_copy {set cdac::nominal} $decoder

set folder [harness::temporary_folder]
set model [read_file benches/sar_logic.v]
harness::refuses decoder/missing {linearity::decoder_weights [file join $folder absent.v]} \
    "linearity: no SAR logic model at *absent.v"
harness::refuses decoder/no_function \
    {linearity::decoder_weights [write_file [file join $folder none.v] "module m; endmodule\n"]} \
    "linearity: * has no function weight"
harness::refuses decoder/garbled_line \
    {linearity::decoder_weights [write_file [file join $folder garbled.v] [string map {"3: weight = 64;" "3: weight = 8'd64;"} $model]]} \
    "linearity: * has a line in function weight that is not read: 3: weight = 8'd64;"
harness::refuses decoder/step_missing \
    {linearity::decoder_weights [write_file [file join $folder gap.v] [string map {"5: weight = 32;" ""} $model]]} \
    "linearity: * gives no weight for step 5"
harness::refuses decoder/step_twice \
    {linearity::decoder_weights [write_file [file join $folder twice.v] [string map {"5: weight = 32;" "4: weight = 32;"} $model]]} \
    "linearity: * gives the weight of step 4 twice"

# The dropped-unit fault edits the weight list that builds both arrays and
# must leave the decoder's weights alone.
harness::case decoder/fault_leaves_decoder {
    set copy [harness::temporary_folder]
    file mkdir [file join $copy sizing] [file join $copy benches]
    file copy sizing/sar_front.sizes [file join $copy sizing]
    file copy benches/sar_logic.v [file join $copy benches]
    exec patch -s -d $copy -p1 -i [file normalize tests/faults/unit_512_both.patch]
    list [table::get [table::read [file join $copy sizing sar_front.sizes]] cdac_g10] \
        [linearity::decoder_weights [file join $copy benches sar_logic.v]]
} [list 511 $decoder]

# Reading the plates

set printed "read0_p = 1.650000000000e+00\nread1_p = 1.651500000000e+00\n"
harness::case value/read {linearity::value $printed read1_p} 1.651500000000e+00
harness::refuses value/missing {linearity::value $printed read2_p} \
    "linearity: ngspice printed 0 values for read2_p, one expected"
harness::refuses value/twice {linearity::value "$printed$printed" read1_p} \
    "linearity: ngspice printed 2 values for read1_p, one expected"
harness::refuses value/garbled {linearity::value "read1_p = 1.65V\n" read1_p} \
    "linearity: ngspice printed read1_p = 1.65V, not a number"

# Plates of two groups, 10 up and 9 down, with no drift: reads before, then
# after each group, then a quiet read
proc plates {p n} {
    set text ""
    foreach side {p n} {
        set read 0
        foreach level [set $side] {
            append text "read${read}_$side = $level\n"
            incr read
        }
    }
    return $text
}
harness::case weights/two_groups {
    set result [linearity::weights [plates {1.65 1.65 2.4 2.025 2.025} {1.65 1.65 0.9 1.275 1.275}] {10 9} 3.3 1.65]
    list [format %.4f [dict get $result 10 weight_p]] [format %.4f [dict get $result 9 weight_n]] \
        [format %.3f [dict get $result 10 step]] [format %.3f [dict get $result 9 step]]
} {0.4545 0.2273 1.500 0.750}

# A common drift of 10 uV a slot comes out of both sides' weights
harness::case weights/drift {
    set result [linearity::weights [plates {1.65 1.65001 2.40002 2.02503 2.02504} {1.65 1.65001 0.90002 1.27503 1.27504}] {10 9} 3.3 1.65]
    list [format %.6f [dict get $result 10 weight_p]] [format %.6f [dict get $result 10 weight_n]]
} {0.454545 0.454545}

harness::refuses weights/wrong_way \
    {linearity::weights [plates {1.65 1.65 0.9 0.9 0.9} {1.65 1.65 2.4 2.4 2.4}] {10 9} 3.3 1.65} \
    "linearity: group 10 moved its plates the wrong way*"
harness::refuses weights/read_missing \
    {linearity::weights [plates {1.65 1.65 2.4 2.025} {1.65 1.65 0.9 1.275 1.275}] {10 9} 3.3 1.65} \
    "linearity: ngspice printed 0 values for read4_p, one expected"

# The loop on worked weight tables

harness::case loop/nominal {rounded [loop {}] {dnl_lsb inl_lsb dnl_inl_ok clipped}} {0.000 0.000 1.000 0.000}

# One unit gone from the 512 group of both arrays takes a whole LSB from the
# middle code, and of one array half of it.
harness::case loop/unit_512_both {rounded [loop {10 -1}] {dnl_lsb dnl_inl_ok}} {1.000 0.000}
harness::case loop/unit_512_one_side {rounded [loop {10 -0.5}] {dnl_lsb dnl_inl_ok}} {0.500 1.000}

# Just past each limit
harness::case loop/dnl_under {rounded [loop {10 -0.49}] {dnl_lsb dnl_inl_ok}} {0.490 1.000}
harness::case loop/dnl_over_short {rounded [loop {10 -0.51}] {dnl_lsb dnl_inl_ok}} {0.510 0.000}
harness::case loop/dnl_over_long {rounded [loop {10 0.51}] {dnl_lsb dnl_inl_ok}} {0.509 0.000}
harness::case loop/clip_high {rounded [loop {} -3.0 3.2] {clipped dnl_inl_ok}} {1.000 0.000}
harness::case loop/clip_low {rounded [loop {} -3.2 3.0] {clipped dnl_inl_ok}} {1.000 0.000}
harness::case loop/no_clip {rounded [loop {} -3.18 3.18] {clipped dnl_inl_ok}} {0.000 1.000}

# The INL limit, on the result that the loop passes on
foreach {case inl expected} {inl_under 0.999 1 inl_over 1.001 0 inl_over_negative -1.001 0} {
    harness::case loop/$case {cdac::passes [dict create dnl 0.1 inl $inl clipped 0]} $expected
}

# The larger of the widest and the narrowest code, with either one the
# larger
proc extremes {changes} {
    global decoder range
    set result [cdac::linearity [cdac::intervals [steps $changes] $decoder -$range $range] $decoder]
    set sorted [lsort -real [dict get $result dnls]]
    list [format %.3f [lindex $sorted 0]] [format %.3f [lindex $sorted end]] [rounded [loop $changes] {dnl_lsb}]
}
harness::case loop/widest_larger {extremes {10 0.3}} {-0.000 0.300 0.300}
harness::case loop/narrowest_larger {extremes {10 -0.3}} {-0.300 0.000 0.300}

# ENOB of the ideal loop is 11 bits over the whole input
harness::case enob/ideal {expr {abs([dict get [loop {}] enob] - 11.0) < 0.01}} 1
harness::case enob/missing_codes {expr {[dict get [loop {10 -8 9 -8}] enob] < 10.5}} 1
harness::refuses enob/over_nyquist {linearity::enob {-3 3 0} 0 1 16 8 0} \
    "linearity: 8 cycles in 16 points is not under Nyquist"
harness::refuses code/outside {linearity::code {-1 0 -0.5 0 1 0.5} 1.5} \
    "linearity: input 1.5 lies outside the converted range"
harness::case code/each_leaf {lmap input {-1 -0.2 0 0.7 1} {linearity::code {-1 0 -0.5 0 1 0.5} $input}} \
    {-0.5 -0.5 0.5 0.5 0.5}

# The bench as a whole

harness::refuses main/outside_signoff {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set status [catch {linearity::main} message]
    array set env $saved
    if {$status} {
        error $message
    }
} "linearity: SIGNOFF_DIR is not set*"

harness::refuses main/garbled_netlist {
    set run [file normalize [harness::temporary_folder]]
    set env(SIGNOFF_DIR) $run
    set env(SIGNOFF_HEADER) [write_file [file join $run header.spice] "* no models\n"]
    set env(SIGNOFF_NETLIST) [write_file [file join $run cells.spice] ".subckt sar_front a b\nthis is not spice\n"]
    set status [catch {linearity::main} message]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        unset env($name)
    }
    if {$status} {
        error $message
    }
} "linearity: ngspice failed on linearity.sp*"

# Cross-checks against the runs of the fixture

proc runs {file} {
    set figures [dict create]
    foreach line [split [read_file $file] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
            error "runs: $file has a line that is not a run, a figure and a number: $line"
        }
        dict set figures [lindex $line 0] [lindex $line 1] [lindex $line 2]
    }
    return $figures
}
set fixture [runs tests/fixtures/linearity_runs.txt]
harness::refuses runs/garbled {runs [write_file [file join $folder runs.txt] "tt weight_p0\n"]} \
    "runs: * has a line that is not a run, a figure and a number: tt weight_p0"

# Each group's weight at tt against its units over the 1088 units of a
# side. The schematic's top plate carries only the switch's junction and
# the comparator's gate besides the array, so 1% is room enough and still
# catches a group of the wrong size.
foreach group $groups weight $decoder {
    foreach side {p n} {
        harness::case crosscheck/weight_${side}$group {
            set measured [dict get $fixture tt weight_${side}$group]
            expr {abs($measured / ($weight / 1088.0) - 1) < 0.01}
        } 1
    }
}

# Spread of the weights over the 40 samples. A group of n units holds a
# share w = n Cu / Ct, and Ct holds the group too, so the share's sigma is
# sigma_u / 1088 * sqrt((1 - w)^2 n + w^2 (1088 - n)). For the 512 group
# that is 0.73 of the sigma_u / sqrt(512) that the group alone would give.
proc spread {fixture name} {
    set values {}
    dict for {run figures} $fixture {
        if {[string match tt_sample_* $run]} {
            lappend values [dict get $figures $name]
        }
    }
    lassign [cdac::deviation $values] mean deviation
    return [list [llength $values] $mean $deviation]
}
set sigma_unit [table::get $sizes cu_sigma]
foreach group {0 10} units {1 512} {
    foreach side {p n} {
        harness::case crosscheck/sigma_${side}$group {
            lassign [spread $fixture weight_${side}$group] count mean deviation
            set share [expr {$units / 1088.0}]
            set expected [expr {$sigma_unit / 1088.0 * sqrt((1 - $share) ** 2 * $units + $share ** 2 * (1088 - $units))}]
            set ratio [expr {$deviation / $expected}]
            list $count [expr {$ratio > 0.67 && $ratio < 1.5}]
        } {40 1}
    }
}
harness::case crosscheck/samples_differ {
    lassign [spread $fixture dnl_lsb] count mean deviation
    expr {$deviation > 0}
} 1

# The loop against the sizing script's own Monte Carlo, on the same
# sampled weights. Sample i of the sizing comes from seed 1 + i.
harness::case crosscheck/sizing_monte_carlo {
    set model [cdac::corner_model tt]
    set side [table::get $sizes cu_side]
    set unit [cdac::unit_capacitance $model $side]
    set sigma [cdac::sigma_unit $model $side]
    set share [table::get $sizes cdac_cpar_share]
    set feed [table::get $sizes cdac_feed]
    set weights [lmap group $groups {table::get $sizes cdac_g$group}]
    set terminal [table::get $sizes cdac_term]
    set parasitic [expr {$share / (1.0 - $share) * $unit * ([tcl::mathop::+ {*}$weights] + $terminal)}]
    set samples 100
    set agree 0
    set failures 0
    for {set i 0} {$i < $samples} {incr i} {
        expr {srand(1 + $i)}
        lassign [cdac::side $weights $terminal $unit $sigma $feed $parasitic [cdac::normals 12]] positive total_positive
        lassign [cdac::side $weights $terminal $unit $sigma $feed $parasitic [cdac::normals 12]] negative total_negative
        set steps [cdac::differential_steps 1.65 $positive $negative $total_positive $total_negative]
        set own [cdac::linearity [cdac::intervals $steps $decoder -$range $range] $decoder]
        set bench [linearity::figures $steps $decoder -$range $range $lsb]
        if {abs([dict get $bench dnl_lsb] - abs([dict get $own dnl])) < 1e-12
                && abs([dict get $bench inl_lsb] - abs([dict get $own inl])) < 1e-12
                && [dict get $bench dnl_inl_ok] == [cdac::passes $own]} {
            incr agree
        }
        if {![dict get $bench dnl_inl_ok]} {
            incr failures
        }
    }
    set sizing [cdac::yield [dict create model $model weights $weights terminal $terminal share $share \
        feed $feed swing 1.65 range $range] $side $samples 1 0.0]
    list $agree [expr {$failures == [dict get $sizing failures]}]
} {100 1}

harness::done
