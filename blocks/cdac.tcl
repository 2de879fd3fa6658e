package require fietile

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root leaf draw.tcl]
source [file join $root sizing table.tcl]
source [file join $root blocks cdac_switches.tcl]

namespace eval cdac_block {
    variable generator blocks/cdac.tcl

    # Groups in the order of the weight list, the terminating unit last,
    # whose bottom plate sits on VCM
    variable groups {0 1 2 3 4 5 6 7 8 9 10}
}

# The weights of the array from the sizes table, checked before anything
# is drawn
proc cdac_block::weights {sizes} {
    variable groups
    set weights {}
    foreach name [concat [lmap group $groups {set _ cdac_g$group}] cdac_term] {
        if {![dict exists $sizes $name]} {
            error "cdac: the sizes table gives no $name"
        }
        set value [dict get $sizes $name]
        if {$value != round($value) || $value < 1} {
            error "cdac: $name = $value is not a whole number of at least 1"
        }
        lappend weights [expr {int(round($value))}]
    }
    return $weights
}

proc cdac_block::ports {} {
    variable groups
    return [concat [lmap group $groups {set _ B$group}] VCM]
}

# The array, and a grounded TopMetal1 shield over each group's feed tracks
# in the channels, then the switch bank and the DAC with both, written to
# cdac.gds beside the array's GDS
proc cdac_block::draw {output gds table} {
    variable generator
    variable groups
    if {$table eq ""} {
        set table [file join $::root sizing sar_front.sizes]
    }
    addpath [file join $::root build leaf]
    set sizes [table::read $table]
    set weights [weights $sizes]
    file mkdir $output [file dirname $gds]
    foreach leaf {cu_cmim via_m2m3 via_m3m4 via_m4m5 via_m5m6} {
        load $leaf
    }

    fie::caparray cdac_array -unit cu_cmim -weights $weights -ports [ports] -pattern centroid -dummyring 1 -dir $output
    foreach port [ports] {
        fie::shield $port -layer metal6 -over metal3 -cell cdac_array -net VSS -dir $output
    }
    fie::write_gds cdac_array $gds

    set bank [cdac_switches::draw cdac_switches $output $sizes $groups]
    assemble $output [file join [file dirname $gds] cdac.gds] $bank
}

# Port label boxes of a saved cell, in microns, from the labels that carry
# a port
proc cdac_block::saved_ports {file} {
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set scale 0.01
    set ports [dict create]
    set label ""
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            set label [list $name $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]]
        } elseif {[regexp {^port \d+ } $line] && $label ne ""} {
            dict set ports {*}$label
            set label ""
        } else {
            set label ""
        }
    }
    return $ports
}

proc cdac_block::port_box {ports name layer} {
    if {![dict exists $ports $name $layer]} {
        error "cdac: the array has no port $name on $layer"
    }
    return [dict get $ports $name $layer]
}

# The DAC

# The bank sits under the array with its VSS lane under the array's VSS
# corner. Each group's B spine rises on Metal5 across the buses below its
# own, VCM comes up its lane on Metal4 to the lowest bus, and VSS rises on
# Metal5 to the ring's bottom plate.
proc cdac_block::assemble {output gds bank} {
    variable generator
    variable groups
    set ports [saved_ports [file join $output cdac_array.mag]]
    load cdac_array
    lassign [property FIXED_BBOX] - array_bottom
    lassign [port_box $ports VSS metal5] vss_x1 vss_y1 vss_x2 vss_y2
    set lanes [dict get $bank lanes]
    set bank_x [cdac_switches::snap [expr {($vss_x1 + $vss_x2) / 2 - [dict get $lanes VSS]}]]
    set bank_y [cdac_switches::snap [expr {$array_bottom - 1.0 - [dict get $bank top]}]]
    set bank_top [expr {$bank_y + [dict get $bank top]}]
    set width $cdac_switches::bus_width

    fie::new_cell cdac
    leaf::place cdac_array 0 0
    identify xarray
    leaf::place cdac_switches $bank_x $bank_y
    identify xswitches
    set cdac_switches::vias {}

    # Bottom-plate buses
    foreach group $groups {
        lassign [dict get $bank ports B$group] x
        set x [expr {$bank_x + $x}]
        lassign [port_box $ports B$group metal4] - y1 - y2
        set bus [expr {($y1 + $y2) / 2}]
        foreach offset {-0.25 0.25} {
            cdac_switches::stack [expr {$x + $offset}] [expr {$bank_top - 0.3}] metal4 metal5
            cdac_switches::stack [expr {$x + $offset}] $bus metal4 metal5
        }
        cdac_switches::paint_box metal5 [expr {$x - $width / 2}] [expr {$bank_top - 0.5}] [expr {$x + $width / 2}] [expr {$bus + 0.2}]
    }

    # VCM
    lassign [port_box $ports VCM metal4] - y1 - y2
    set lane [expr {$bank_x + [dict get $lanes VCM]}]
    cdac_switches::paint_box metal4 [expr {$lane - $width / 2}] $bank_top [expr {$lane + $width / 2}] $y2

    # VSS
    lassign [dict get $bank strips gnd] - low high
    set lane [expr {$bank_x + [dict get $lanes VSS]}]
    set strip [expr {$bank_y + ($low + $high) / 2}]
    cdac_switches::stack $lane $strip metal1 metal5
    cdac_switches::paint_box metal5 [expr {$lane - $width / 2}] [expr {$strip - 0.2}] [expr {$lane + $width / 2}] $vss_y2

    # Ports
    set index 0
    cdac_switches::port_label TOP metal7 {*}[port_box $ports TOP metal7] [incr index]
    foreach base {EN UP} {
        foreach group $groups {
            lassign [dict get $bank ports $base$group] x y
            set x [expr {$bank_x + $x}]
            set y [expr {$bank_y + $y}]
            cdac_switches::port_label $base$group metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}] [incr index]
        }
    }
    lassign [dict get $bank strips ref] - low high
    cdac_switches::port_label VREF metal1 $bank_x [expr {$bank_y + $low}] [expr {$bank_x + 0.5}] [expr {$bank_y + $high}] [incr index]
    set lane [expr {$bank_x + [dict get $lanes VCM]}]
    cdac_switches::port_label VCM metal4 [expr {$lane - $width / 2}] $bank_y [expr {$lane + $width / 2}] [expr {$bank_y + 0.5}] [incr index]
    foreach name {VDD VSS} row {plogic gnd} {
        lassign [dict get $bank strips $row] - low high
        cdac_switches::port_label $name metal1 $bank_x [expr {$bank_y + $low}] [expr {$bank_x + 0.5}] [expr {$bank_y + $high}] [incr index]
    }

    fie::save_cell cdac cdac $output $generator
    fie::write_gds cdac $gds
}

# A build that stops part way removes what it wrote, so that no
# half-drawn block is left for a later step to read.
proc cdac_block::build {output gds {table ""}} {
    set before [glob -nocomplain -directory $output *]
    set written [list $gds [file join [file dirname $gds] cdac.gds]]
    set had [lmap file $written {file exists $file}]
    if {[catch {draw $output $gds $table} message options]} {
        foreach file [glob -nocomplain -directory $output *] {
            if {$file ni $before} {
                file delete $file
            }
        }
        foreach file $written existed $had {
            if {!$existed} {
                file delete $file
            }
        }
        return -options $options $message
    }
}

if {[info exists argv] && [file tail [lindex $argv end-2]] eq "cdac.tcl"} {
    set status [catch {cdac_block::build [lindex $argv end-1] [lindex $argv end]} message]
    if {$status} {
        puts "cdac.tcl: $message"
        exit 1
    }
    quit -noprompt
}
