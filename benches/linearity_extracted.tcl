# Usage: tclsh benches/linearity_extracted.tcl RUNS EXTRACTED OUTPUT JOBS
#
# RUNS is the bench folder of a signoff sim run of linearity on the
# schematic, build/signoff/sar_front.sim.linearity/spec/linearity.
# EXTRACTED is the array from signoff extract, build/extracted/cdac_array.spice.

source [file join [file dirname [info script]] measure.tcl]

namespace eval extracted {}

proc extracted::text {file} {
    if {![file readable $file]} {
        error "linearity_extracted: no file $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# The cells of a run with the schematic's cdac_array swapped for the
# extracted one. Tcl's m flag is its n and keeps . on one line, so the
# pattern takes w, under which ^ still matches at each line and . crosses
# lines.
proc extracted::cells {cells array} {
    set pattern {(?w)^\.subckt cdac_array .*?^\.ends[^\n]*\n}
    if {[regexp -all $pattern $cells] != 1} {
        error "linearity_extracted: the cells hold [regexp -all $pattern $cells] subcircuits cdac_array, one expected"
    }
    if {[regexp -all $pattern $array] != 1} {
        error "linearity_extracted: the extracted netlist holds no subcircuit cdac_array"
    }
    regexp $pattern $array replacement
    return [regsub $pattern $cells [string map {\\ \\\\ & \\&} $replacement]]
}

proc extracted::figures {log} {
    set figures [dict create]
    foreach line [split [text $log] \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} {
            continue
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "linearity_extracted: $log has a figure that is not a number: $line"
        }
        dict set figures $name $value
    }
    foreach name {dnl_lsb inl_lsb dnl_inl_ok enob} {
        if {![dict exists $figures $name]} {
            error "linearity_extracted: $log gives no $name"
        }
    }
    return $figures
}

proc extracted::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh benches/linearity_extracted.tcl RUNS EXTRACTED OUTPUT JOBS"
    }
    lassign $arguments runs extracted output jobs
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "linearity_extracted: JOBS = $jobs, a whole number of at least 1 expected"
    }
    set array [text $extracted]
    set names [lsort -dictionary [glob -nocomplain -tails -directory $runs -type d *]]
    if {[llength $names] == 0} {
        error "linearity_extracted: no runs in $runs"
    }
    set root [pwd]

    # Run folders
    set queue {}
    foreach name $names {
        set from [file join $runs $name]
        set to [file normalize [file join $output $name]]
        file delete -force $to
        file mkdir $to
        file copy [file join $from header.spice] $to

        # signoff gives its runs the kit's device models by itself, so a
        # run outside it names them in its own .spiceinit.
        set channel [open [file join $to .spiceinit] w]
        puts $channel "set ngbehavior=hsa"
        foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
            puts $channel "osdi '[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi $model]'"
        }
        close $channel
        set channel [open [file join $to cells.spice] w]
        puts -nonewline $channel [cells [text [file join $from cells.spice]] $array]
        close $channel
        lappend queue $name $to
    }

    # At most JOBS runs at once, each one ngspice thread
    set running [dict create]
    set done [dict create]
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $jobs} {
            set queue [lassign $queue name folder]
            set command [list env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice \
                SIGNOFF_NETLIST=$folder/cells.spice tclsh [file join $root benches linearity.tcl]]
            # Tcl won't read from a pipeline whose output goes to a file, so
            # the pipe is opened for writing. close still waits for the run
            # and raises its failure.
            set pipe [open "|$command >$folder/command.log 2>@1" w]
            dict set running $pipe [list $name $folder]
        }
        foreach pipe [dict keys $running] {
            lassign [dict get $running $pipe] name folder
            if {[catch {close $pipe} message]} {
                error "linearity_extracted: run $name failed: $message, see $folder/command.log"
            }
            dict set done $name [figures [file join $folder command.log]]
            dict unset running $pipe
            break
        }
    }

    dict for {name figures} $done {
        foreach key {dnl_lsb inl_lsb dnl_inl_ok enob} {
            puts [format "%s %s %.6g" $name $key [dict get $figures $key]]
        }
    }
}

measure::run_script [info script] {extracted::main $argv}
