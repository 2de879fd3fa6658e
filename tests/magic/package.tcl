source [file join [file dirname [info script]] .. harness.tcl]

# Package

harness::case package_loads {package require fietile} 0.1
harness::case namespace_fie {namespace exists ::fie} 1
harness::case finger_name {fie::finger_name hvn 2.0 0.5} hvn_2p0x0p5
harness::case finger_name_short {fie::finger_name hvp 10 0.45} hvp_10p0x0p45

source leaf/draw.tcl

proc files_in {folder} {
    lsort [glob -nocomplain -tails -directory $folder *]
}

# Ports in index order, from the port lines that follow each label.
proc mag_ports {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set ports {}
    set label ""
    foreach line $lines {
        if {[regexp {^[rf]label \S+ .* (\S+)$} $line -> name]} {
            set label $name
        } elseif {[regexp {^port (\d+) } $line -> index] && $label ne ""} {
            lappend ports [list $index $label]
            set label ""
        }
    }
    set names {}
    foreach port [lsort -integer -index 0 $ports] {
        lappend names [lindex $port 1]
    }
    return $names
}

# Ports of the first .subckt line, with + continuations.
proc spice_ports {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            set names {}
            foreach port $ports {
                if {[string first = $port] < 0} {
                    lappend names $port
                }
            }
            return $names
        }
    }
    error "no .subckt line in $file"
}

# Leaves

set folder [harness::temporary_folder]
foreach {name command} $leaf::cells {
    set options [lassign $command draw]
    harness::case builds/$name {
        set before [files_in $folder]
        $draw $name {*}$options -dir $folder
        set added {}
        foreach file [files_in $folder] {
            if {$file ni $before} {
                lappend added $file
            }
        }
        set added
    } $name.mag
}

# A finger's body port B has no metal in the finger itself. The tap strips
# around it reach it, and its check cell labels B on metal.
foreach {name command} $leaf::cells {
    harness::case ports/$name {
        set drawn [mag_ports [file join $folder $name.mag]]
        set schematic [spice_ports netlist/$name.spice]
        if {[regexp {^hv[np]_[0-9p]+x[0-9p]+$} $name]} {
            set schematic [lsearch -all -inline -exact -not $schematic B]
        }
        expr {$drawn eq $schematic ? "equal" : "layout $drawn, schematic $schematic"}
    } equal
}

# Option errors

set empty [harness::temporary_folder]

proc refuses_cleanly {name body pattern} {
    global empty
    harness::refuses $name $body $pattern
    harness::case $name/nothing_written {files_in $empty} {}
}

refuses_cleanly unknown_option {
    leaf::cmim bad -q 1 -dir $empty
} {leaf::cmim: unknown option "-q", expected one of -dir, -kit, -l, -w}

refuses_cleanly missing_value_at_end {
    leaf::cmim bad -dir $empty -w
} {leaf::cmim: option -w needs a value}

refuses_cleanly missing_value_before_option {
    leaf::cmim bad -w -dir $empty
} {leaf::cmim: option -w needs a value}

refuses_cleanly negative_width {
    leaf::cmim bad -w -2 -dir $empty
} {leaf::cmim: -w wants a length in um above 0, got "-2"}

refuses_cleanly zero_length {
    leaf::cmim bad -l 0 -dir $empty
} {leaf::cmim: -l wants a length in um above 0, got "0"}

refuses_cleanly width_not_a_number {
    leaf::cmim bad -w 2um -dir $empty
} {leaf::cmim: -w wants a length in um above 0, got "2um"}

refuses_cleanly off_grid {
    leaf::cmim bad -w 2.001 -dir $empty
} {leaf::cmim: -w 2.001 is off the 0.005 um grid}

refuses_cleanly kit_nokit {
    leaf::cmim bad -kit nokit -dir $empty
} {leaf::cmim: kit "nokit" is not supported, fietile draws for ihp-sg13g2 only}

refuses_cleanly missing_folder {
    leaf::cmim bad -dir [file join $empty absent]
} "leaf::cmim: -dir wants a writable folder, got \"[file join $empty absent]\""

refuses_cleanly bad_cell_name {
    leaf::cmim {two words} -dir $empty
} {leaf::cmim: the cell name wants letters, digits and _ only, got "two words"}

refuses_cleanly mim_under_minimum {
    leaf::cmim bad -w 1.0 -l 1.0 -dir $empty
} {leaf::cmim: a MIM of 1.000 x 1.000 um is under the minimum*}

refuses_cleanly required_option {
    leaf::via bad -from metal1 -dir $empty
} {leaf::via: option -to is required}

refuses_cleanly via_span {
    leaf::via bad -from metal1 -to metal3 -dir $empty
} {leaf::via: -from metal1 -to metal3 is not a span between neighbouring metals*}

refuses_cleanly via_layer {
    leaf::via bad -from poly -to metal1 -dir $empty
} {leaf::via: -from wants one of Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, TopMetal2 or Magic's metal1 to metal7, got "poly"}

# Parser kinds

harness::refuses count_zero {
    fie::options test {-nf 0} {-nf count 1} option
} {test: -nf wants a whole number of at least 1, got "0"}

harness::case count_value {
    fie::options test {-nf 4} {-nf count 1} option
    set option(-nf)
} 4

harness::refuses weights_garbled {
    fie::options test {-weights {512 x 1}} {-weights weights {1}} option
} {test: -weights wants a list of whole numbers of at least 1, got "512 x 1"}

harness::refuses weights_empty {
    fie::options test {-weights {}} {-weights weights {1}} option
} {test: -weights wants a list of whole numbers of at least 1, got ""}

harness::refuses choice_unknown {
    fie::options test {-style ABCD} {-style {choice ABBA ABAB AABB} ABBA} option
} {test: -style wants one of ABBA, ABAB, AABB, got "ABCD"}

harness::case defaults_filled {
    fie::options test {} {-style {choice ABBA ABAB AABB} ABBA -w length 1.5} option
    list $option(-style) $option(-w) $option(-kit)
} {ABBA 1.500 ihp-sg13g2}

harness::done
quit -noprompt
