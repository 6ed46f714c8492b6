# usage: tclsh strip_specify.tcl KIT_VERILOG OUTPUT
# Icarus rejects the kit's specify blocks (ifnone on edge-sensitive paths). Without them the
# delayed_* nets of the timing checks are undriven, so each is tied to its own pin instead.
lassign $argv input_path output_path
if {$output_path eq ""} { puts stderr "usage: strip_specify.tcl KIT_VERILOG OUTPUT"; exit 1 }

set channel [open $input_path r]
set text [read $channel]
close $channel

set blocks 0
set ties 0
set inside 0
set lines {}
foreach line [split $text "\n"] {
    if {[regexp {^\s*specify\s*$} $line]} {
        if {$inside} { puts stderr "error: $input_path: nested specify"; exit 1 }
        set inside 1
        continue
    }
    if {[regexp {^\s*endspecify\s*$} $line]} {
        if {!$inside} { puts stderr "error: $input_path: endspecify without specify"; exit 1 }
        set inside 0
        incr blocks
        continue
    }
    if {$inside} { continue }

    if {[regexp {^(\s*)wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;\s*$} $line -> indent names]} {
        set assignments {}
        foreach name [regexp -all -inline {delayed_\w+} $names] {
            lappend assignments "$name = [string range $name 8 end]"
            incr ties
        }
        set line "${indent}wire [join $assignments {, }];"
    } elseif {[regexp {\mwire\M.*\mdelayed_} $line]} {
        puts stderr "error: $input_path: unexpected declaration: $line"
        exit 1
    }
    lappend lines $line
}
if {$inside} { puts stderr "error: $input_path: specify without endspecify"; exit 1 }
if {$blocks == 0 || $ties == 0} { puts stderr "error: $input_path: no specify block or delayed net"; exit 1 }

set channel [open $output_path w]
puts -nonewline $channel [join $lines "\n"]
close $channel
puts "strip_specify: $blocks specify blocks removed, $ties delayed nets tied"
