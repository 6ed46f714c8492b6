# usage: tclsh logic_flops.tcl NETLIST FOLDER [SPICE_NETLIST]
# Writes force_flops.svh and release_flops.svh for the reset test, one line for each flop. With a
# SPICE netlist, its gause_ctrl must hold the same instances of the same cells as NETLIST.
lassign $argv netlist_path folder spice_path
if {$folder eq ""} { puts stderr "usage: logic_flops.tcl NETLIST FOLDER \[SPICE_NETLIST\]"; exit 1 }

proc read_text {path} {
    if {[catch {open $path r} channel]} { puts stderr "error: $channel"; exit 1 }
    set text [read $channel]
    close $channel
    return $text
}

# VERILOG INSTANCES
set instances {}
set flops {}
foreach {-> cell instance} [regexp -all -inline {\m(sg13g2_\w+)\s+(\\\S+\s|\w+)\s*\(} [read_text $netlist_path]] {
    set instance [string trimright $instance]
    lappend instances "[string trimleft $instance \\] $cell"
    if {[regexp {^sg13g2_(df|sdf|dl)} $cell]} { lappend flops $instance }
}
if {[llength $flops] == 0} { puts stderr "error: $netlist_path has no flop"; exit 1 }

# SAME CIRCUIT AS THE SPICE NETLIST
if {$spice_path ne ""} {
    set inside 0
    set spice_instances {}
    foreach line [split [read_text $spice_path] "\n"] {
        if {[regexp -nocase {^\.subckt\s+gause_ctrl\s} $line]} { set inside 1; continue }
        if {$inside && [regexp -nocase {^\.ends} $line]} { set inside 0; break }
        if {$inside && [regexp {^X(\S+)\s.*\s(sg13g2_\w+)\s*$} $line -> instance cell]} {
            lappend spice_instances "$instance $cell"
        }
    }
    if {[llength $spice_instances] == 0} { puts stderr "error: $spice_path has no gause_ctrl"; exit 1 }
    if {[lsort $spice_instances] ne [lsort $instances]} {
        puts stderr "error: $netlist_path and the gause_ctrl of $spice_path differ"
        exit 1
    }
}

set force [open [file join $folder force_flops.svh] w]
set release [open [file join $folder release_flops.svh] w]
foreach instance $flops {
    set path [expr {[string index $instance 0] eq "\\" ? "dut.$instance .Q" : "dut.$instance.Q"}]
    puts $force "force $path = 1'bx;"
    puts $release "release $path;"
}
close $force
close $release
puts "logic_flops: [llength $flops] flops of [llength $instances] instances"
