source [file join [file dirname [info script]] .. harness.tcl]
source [file join [file dirname [info script]] .. readback.tcl]
source [file join [file dirname [info script]] .. rows.tcl]

# The calls of the product brief, exactly as a designer writes them
set calls {
    {fie::pair cmp_in -dev sg13_hv_nmos -w 2.0 -l 0.5 -nf 4 -style ABBA -dummies 2}
    {fie::mirror cmp_tail -dev sg13_hv_nmos -ratio {1 4} -style centroid}
    {fie::caparray cdac_p -unit cu_cmim -weights {512 256 128 64 64 32 16 8 4 2 1 1} -pattern centroid -dummyring 1}
    {fie::ring cmp_core -type ptap -width 1.0}
    {fie::shield vtop_p -layer Metal2 -over Metal3}
    {fie::place sar_front {bootsw_p bootsw_n cdac_p cdac_n cmp_core}}
}

# A new user's session

# The script sets up what the README tells a new user to, and draws the two
# cells that the brief takes as given: cmp_core, the pair beside its tail,
# and a cell with vtop_p routed on Metal3 for the shield.
set root [file normalize .]
set scratch [file normalize [harness::temporary_folder]]
set core {
    cellname create cmp_core
    load cmp_core
    box values 0 0 0 0
    getcell cmp_in child 0 0 parent 0 0
    box values 0 0 0 0
    getcell cmp_tail child 0 0 parent 20um 0
    save cmp_core
}
set route {
    cellname create vtop_route
    load vtop_route
    box 0 0 20um 0.3um
    paint metal3
    box 1um 0 1.3um 0.3um
    label vtop_p c metal3
}
set script [list \
    "package require fietile" \
    "addpath [file join $root leaf]" \
    {proc try_call {index call} {
        if {[catch {uplevel #0 $call} result]} {
            puts "call $index error: [string map {\n { }} $result]"
        } else {
            puts "call $index ok: $result"
        }
    }}]
foreach index {1 2 3 4 5 6} before [list {} {} {} $core $route {}] {
    lappend script $before [list try_call $index [lindex $calls [expr {$index - 1}]]]
}
lappend script "quit -noprompt"
set channel [open [file join $scratch brief.tcl] w]
puts $channel [join $script \n]
close $channel

set here [pwd]
cd $scratch
set status [catch {
    exec env -i PATH=$env(PATH) PDK_ROOT=$env(PDK_ROOT) HOME=$scratch TCLLIBPATH=[file join $root fietile] \
        magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
        brief.tcl </dev/null 2>@1
} output]
cd $here
harness::case session_ran {expr {$status == 0 ? "ran" : $output}} ran

set said [dict create]
foreach line [split $output \n] {
    if {[regexp {^call (\d) (ok|error): (.*)$} $line -> index verdict text]} {
        dict set said $index [list $verdict $text]
    }
}
proc said {index} {
    global said
    if {![dict exists $said $index]} {
        return "no answer"
    }
    lindex [dict get $said $index] 0
}
foreach index {1 2 3 4 5} name {pair mirror caparray ring shield} {
    harness::case runs/$name {
        set answer [said $index]
        expr {$answer eq "ok" ? "ok" : [dict get $said $index]}
    } ok
}

# Results read back

set pair_pitch [leaf_pitch hvn_2p0x0p5]
harness::case pair/abba_two_dummies {
    order [fingers [read_mag $scratch/cmp_in.mag] $pair_pitch]
} {dummy dummy A B B A A B B A dummy dummy}

# Every device's centroid lies on the row's centre, within half a pitch.
set tail_pitch [leaf_pitch hvn_1p0x0p6]
harness::case mirror/centroid_1_4 {
    set row [fingers [read_mag $scratch/cmp_tail.mag] $tail_pitch]
    set gates [lmap finger $row {lindex $finger 0}]
    set centre [expr {([tcl::mathfunc::min {*}$gates] + [tcl::mathfunc::max {*}$gates]) / 2}]
    set sums [dict create]
    foreach finger $row {
        dict lappend sums [lindex $finger 1] [lindex $finger 0]
    }
    set found {}
    foreach device {ref out1} {
        set places [dict get $sums $device]
        set mean [expr {[tcl::mathop::+ {*}$places] / [llength $places]}]
        lappend found $device [llength $places] [expr {abs($mean - $centre) <= $tail_pitch / 2 + 1e-6}]
    }
    lappend found [lsort -unique [lmap use [dict get [read_mag $scratch/cmp_tail.mag] uses] {dict get $use cell}]]
} {ref 1 1 out1 4 1 hvn_1p0x0p6}

set units [array_units $scratch/cdac_p.mag cu_cmim]
harness::case caparray/groups {dict remove [array_counts $units] dummy} \
    {B0 1 B1 1 B2 2 B3 4 B4 8 B5 16 B6 32 B7 64 B8 64 B9 128 B10 256 B11 512}
harness::case caparray/dummy_ring {ring_complete $units} complete

# The ring's box is cmp_core's bounding box, since it has no abutment box.
harness::case ring/closed_1um {
    addpath $scratch
    addpath leaf
    units microns
    load cmp_core
    select top cell
    set box [box values]
    select clear
    lassign [ring_shape $scratch/cmp_core_ring.mag ptap_strip $box] state clear left bottom right top
    set tile [lindex [fixed_box ptap_strip] 2]
    set widths [lmap side [list $left $bottom $right $top] {format %.1f [expr {[lindex $side 1] * $tile}]}]
    list $state $clear $widths
} {closed clear {1.0 1.0 1.0 1.0}}

harness::case shield/cover {
    set mag [mag_read $scratch/vtop_route.mag]
    list [cover {0 0 20 0.3} [rects_on $mag metal2]] [lmap label [labels_on $mag difffill] {lindex $label 0}] \
        [lindex [dict get $said 5] 1]
} {1.000 vtop_p {vtop_route {vtop_p shield metal2 metal3}}}

harness::miss place "fie::place is not written yet (fietile:command:place)" {said 6} ok

harness::done
quit -noprompt
