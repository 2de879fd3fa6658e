proc files_in {folder} {
    lsort [glob -nocomplain -tails -directory $folder *]
}

# Reading a drawn cell

# A .mag file in microns: uses with their cell, x of the origin and the
# x axis's sign, labels in port order, and the abutment box.
proc read_mag {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set scale 0.01
    set uses {}
    set ports {}
    set box {}
    set label ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^use (\S+) +(\S+)} $line -> cell name]} {
            set use [list $cell $name]
        } elseif {[regexp {^transform (\S+) \S+ (\S+) \S+ \S+ \S+$} $line -> sign x]} {
            lappend uses [dict create cell [lindex $use 0] name [lindex $use 1] \
                sign $sign x [expr {$x * $scale}]]
        } elseif {[regexp {^[rf]label (\S+) (\S+) (\S+) (\S+) (\S+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            set label [list $name $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        } elseif {[regexp {^port (\d+) } $line -> index] && $label ne ""} {
            lappend ports [list $index {*}$label]
            set label ""
        } elseif {[regexp {^string FIXED_BBOX (.*)$} $line -> values]} {
            foreach value $values {
                lappend box [expr {$value * $scale}]
            }
        }
    }
    return [dict create uses $uses ports [lsort -integer -index 0 $ports] box $box]
}

proc port_names {mag} {
    lmap port [dict get $mag ports] {lindex $port 1}
}

proc leaf_pitch {finger} {
    lassign [dict get [read_mag build/leaf/$finger.mag] box] x1 - x2
    return [expr {$x2 - $x1}]
}

# Fingers left to right, each with its device (the use name before the
# last _), source, drain and gate x. A finger's source column sits on its
# origin and its drain one pitch along its x axis.
proc fingers {mag pitch} {
    set fingers {}
    foreach use [dict get $mag uses] {
        set x [dict get $use x]
        set sign [dict get $use sign]
        regexp {^(.*)_\d+$} [dict get $use name] -> device
        lappend fingers [list [expr {$x + $sign * $pitch / 2}] $device $x [expr {$x + $sign * $pitch}]]
    }
    return [lsort -real -index 0 $fingers]
}

proc order {fingers} {
    lmap finger $fingers {lindex $finger 1}
}

proc active_order {fingers} {
    lsearch -all -inline -exact -not [order $fingers] dummy
}

# Columns that two devices share where one of them has its drain. Dummies
# count as a device of their own.
proc shared_drains {fingers} {
    set roles [dict create]
    foreach finger $fingers {
        lassign $finger - device source drain
        dict lappend roles [format %.3f $source] [list $device S]
        dict lappend roles [format %.3f $drain] [list $device D]
    }
    set shared {}
    dict for {column uses} $roles {
        set devices [lsort -unique [lmap use $uses {lindex $use 0}]]
        if {[llength $devices] > 1 && [lsearch -index 1 $uses D] >= 0} {
            lappend shared "$column: $uses"
        }
    }
    return $shared
}

# Extraction

# Extracts a drawn cell in folder and returns its subcircuit line's ports
# and the instances of the top cell as name and nodes.
proc extract_cell {name folder} {
    load $name
    set here [pwd]
    cd $folder
    set status [catch {
        extract path .
        extract all
        ext2spice lvs
        ext2spice
    } message]
    cd $here
    if {$status} {
        error "extraction of $name failed: $message"
    }
    set channel [open [file join $folder $name.spice] r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set ports {}
    set instances {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $name (.*)$" $line -> ports]} {
            set inside 1
        } elseif {$inside && [regexp {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^X(\S+) (.*) (\S+)$} $line -> instance nodes cell]} {
            lappend instances $instance $nodes
        }
    }
    if {$ports eq ""} {
        error "no .subckt $name in the extracted netlist"
    }
    return [list $ports $instances]
}

set folder [harness::temporary_folder]
set pitch [leaf_pitch hvn_2p0x0p5]

