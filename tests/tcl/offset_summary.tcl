source tests/harness.tcl
source benches/offset_summary.tcl

proc rounded {figures} {
    dict map {name value} $figures {format %.6g $value}
}

# Run folders

proc run_folder {logs} {
    set folder [harness::temporary_folder]
    set sample 1
    foreach log $logs {
        set path [file join $folder tt_sample_$sample]
        file mkdir $path
        if {$log ne "absent"} {
            set channel [open [file join $path post.log] w]
            puts -nonewline $channel $log
            close $channel
        }
        incr sample
    }
    return $folder
}

proc post_log {offset} {
    return "offset: step 1 held 1.0 uV, outp\noffset_uv = $offset\noffset_lsb = 0\nresolution_uv = 249.8\n"
}

# Statistics

harness::case statistics_two {
    rounded [offset_summary::statistics {-1000 3000}]
} {count 2 mean_uv 1000 sigma_uv 2828.43 largest_uv 3000}

harness::case statistics_largest_negative_last {
    dict get [offset_summary::statistics {300 -200 -500}] largest_uv
} -500.0

harness::case statistics_largest_negative_first {
    dict get [offset_summary::statistics {-500 -200 300}] largest_uv
} -500.0

harness::case statistics_largest_positive_first {
    dict get [offset_summary::statistics {500 200 -300}] largest_uv
} 500.0

harness::case statistics_largest_positive_last {
    dict get [offset_summary::statistics {-300 200 500}] largest_uv
} 500.0

harness::case statistics_largest_just_past {
    dict get [offset_summary::statistics {-400.0 400.001}] largest_uv
} 400.001

harness::refuses statistics_one {
    offset_summary::statistics {100}
} {offset_summary: 1 offsets, at least two are needed}

harness::refuses statistics_garbled {
    offset_summary::statistics {100 1o0}
} {offset_summary: offsets item 1 is not a number: 1o0}

# Post logs

proc read_offsets {folder count} {
    lassign [offset_summary::offsets $folder $count] offsets failures
    list $offsets [dict keys $failures]
}

harness::case offsets_read {
    read_offsets [run_folder [list [post_log -120.5] [post_log 48]]] 2
} {{1 -120.5 2 48.0} {}}

harness::case offsets_missing_sample {
    read_offsets [run_folder [list [post_log -120.5] absent]] 2
} {{1 -120.5} 2}

harness::case offsets_fewer_folders {
    read_offsets [run_folder [list [post_log -120.5] [post_log 48]]] 3
} {{1 -120.5 2 48.0} 3}

harness::case offsets_failed_run {
    read_offsets [run_folder [list [post_log 1] "offset: OUTN won every step, so the offset lies above the search range\n"]] 2
} {{1 1.0} 2}

harness::refuses read_sample_missing {
    offset_summary::read_sample build/tests/no_such_folder/post.log
} {offset_summary: no post log at build/tests/no_such_folder/post.log}

harness::refuses read_sample_failed_run {
    set folder [run_folder [list "offset: OUTN won every step, so the offset lies above the search range\n"]]
    offset_summary::read_sample [file join $folder tt_sample_1 post.log]
} {offset_summary: */tt_sample_1/post.log holds 0 offset_uv lines, expected one}

harness::refuses read_sample_twice {
    set folder [run_folder [list "[post_log 2][post_log 3]"]]
    offset_summary::read_sample [file join $folder tt_sample_1 post.log]
} {offset_summary: */tt_sample_1/post.log holds 2 offset_uv lines, expected one}

harness::refuses read_sample_garbled {
    set folder [run_folder [list [post_log nan]]]
    offset_summary::read_sample [file join $folder tt_sample_1 post.log]
} {offset_summary: offset_uv in */tt_sample_1/post.log is not a number: nan}

# The figures come out, and then the failed sample stops the summary.
harness::case main_failed_sample {
    set folder [run_folder [list [post_log -120.5] [post_log 48] absent]]
    set failed [catch {exec tclsh benches/offset_summary.tcl $folder 3} output]
    list $failed [lrange [split $output \n] 0 1] [lindex [split $output \n] end]
} {1 {{samples = 2} {mean_uv = -36.25}} {offset_summary: 1 of 3 samples gave no offset}}

harness::case main_all_samples {
    set folder [run_folder [list [post_log -120.5] [post_log 48] [post_log 30]]]
    set failed [catch {exec tclsh benches/offset_summary.tcl $folder 3} output]
    list $failed [lindex [split $output \n] end]
} {0 {largest in sample 1}}

harness::refuses offsets_bad_count {
    offset_summary::offsets [run_folder [list [post_log 1]]] forty
} {offset_summary: the sample count is not a whole number of at least two: forty}

harness::done
