# Building blocks from edited sizes tables

# The sizes table with some lines replaced, each given by its pattern
proc table_with {folder name args} {
    set channel [open sizing/sar_front.sizes r]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $args {
        if {![regsub -line $pattern $text $replacement text]} {
            error "table_with: no line of the sizes table matches $pattern"
        }
    }
    set file [file join $folder $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

proc table_setting {folder args} {
    set replacements {}
    set name ""
    foreach {parameter value} $args {
        lappend replacements "^\\.param $parameter +=.*\$" ".param $parameter = $value"
        append name ${parameter}_$value
    }
    table_with $folder $name.sizes {*}$replacements
}

# A build that must fail, and leave the output folder and the GDS unwritten
proc refuses_clean {build name table pattern} {
    set output [harness::temporary_folder]
    set gds [file join $output .. [file tail $output].gds]
    harness::refuses $name {$build $output $gds $table} $pattern
    harness::case "$name, nothing written" {
        list [files_in $output] [file exists $gds]
    } {{} 0}
}
