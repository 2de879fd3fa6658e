source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. sizing table.tcl]

namespace eval offset_summary {}

# The offset that one sample's post script printed
proc offset_summary::read_sample {path} {
    if {![file isfile $path]} {
        error "offset_summary: no post log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^offset_uv = (\S+)$} $line -> value]} {
            lappend found [measure::scalar offset_summary "offset_uv in $path" $value]
        }
    }
    if {[llength $found] != 1} {
        error "offset_summary: $path holds [llength $found] offset_uv lines, expected one"
    }
    return [lindex $found 0]
}

# Mean, sample standard deviation and the offset of largest magnitude
proc offset_summary::statistics {offsets} {
    set offsets [measure::doubles offset_summary offsets $offsets]
    set count [llength $offsets]
    if {$count < 2} {
        error "offset_summary: $count offsets, at least two are needed"
    }
    set mean [expr {[tcl::mathop::+ {*}$offsets] / double($count)}]
    set squares 0.0
    set largest [lindex $offsets 0]
    foreach offset $offsets {
        set squares [expr {$squares + ($offset - $mean) ** 2}]
        if {abs($offset) > abs($largest)} {
            set largest $offset
        }
    }
    return [dict create count $count mean_uv $mean sigma_uv [expr {sqrt($squares / ($count - 1))}] \
        largest_uv $largest]
}

# Offsets of the samples tt_sample_1 to tt_sample_COUNT under a run folder,
# and the reason for each sample that gave none
proc offset_summary::offsets {folder count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "offset_summary: the sample count is not a whole number of at least two: $count"
    }
    set offsets [dict create]
    set failures [dict create]
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {[catch {read_sample [file join $folder tt_sample_$sample post.log]} result]} {
            dict set failures $sample $result
        } else {
            dict set offsets $sample $result
        }
    }
    return [list $offsets $failures]
}

# The figures of the samples that gave an offset come out even when others
# failed, and then the summary names those and fails.
proc offset_summary::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh benches/offset_summary.tcl RUN_FOLDER SAMPLES"
    }
    lassign $arguments folder count
    set lsb [table::get [table::read sizing/sar_front.sizes] lsb]
    lassign [offsets $folder $count] offsets failures
    set figures [statistics [dict values $offsets]]
    puts "samples = [dict get $figures count]"
    dict unset figures count
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
        puts [format "%s = %.6g" [string map {_uv _lsb} $name] [expr {$value * 1e-6 / $lsb}]]
    }
    set largest [dict get $figures largest_uv]
    dict for {sample offset} $offsets {
        if {$offset == $largest} {
            puts "largest in sample $sample"
        }
    }
    if {[dict size $failures] > 0} {
        dict for {sample reason} $failures {
            puts "sample $sample: $reason"
        }
        error "offset_summary: [dict size $failures] of $count samples gave no offset"
    }
}

measure::run_script [info script] [list offset_summary::main $argv]
