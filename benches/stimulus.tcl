#!/usr/bin/env tclsh
# Writes the TONE and CLK stimulus includes of the benches (benches/tone.spice, benches/clock.spice).
# ngspice's periodic PULSE places its repeated breakpoints with rounding that stalls the kit's
# transistors at a repeat ("Timestep too small"), so every repeated edge is written out as PWL.

# usage: tclsh stimulus.tcl [OUTPUT_FOLDER]
set here [file dirname [file normalize [info script]]]
set output [expr {$argc > 0 ? [lindex $argv 0] : $here}]

# Edge times in us, each a 5 ns ramp starting there
proc pwl_source {name node period first stop} {
    set points [list "0 0"]
    for {set start $first} {$start < $stop} {set start [expr {$start + $period}]} {
        set fall [expr {$start + $period / 2.0}]
        foreach {t from to} [list $start 0 {{vdd}} $fall {{vdd}} 0] {
            lappend points "[format_time $t] $from" "[format_time [expr {$t + 0.005}]] $to"
        }
    }
    set lines {}
    set line "V$name $node 0 PWL([lindex $points 0]"
    foreach point [lrange $points 1 end] {
        if {[string length $line] + [string length $point] > 95} {
            lappend lines $line
            set line "+ $point"
        } else {
            append line " $point"
        }
    }
    lappend lines "$line)"
    return [join $lines "\n"]
}

proc format_time {us} {
    return "[string trimright [string trimright [format %.4f $us] 0] .]u"
}

proc write_include {path title body} {
    set channel [open $path w]
    puts $channel "* $title, written by benches/stimulus.tcl; do not edit"
    puts $channel $body
    close $channel
}

write_include [file join $output tone.spice] "TONE at 10 kHz from 20 us to 5.2 ms" \
    [pwl_source tone tone_src 100.0 20.0 5200.0]
write_include [file join $output clock_1mhz.spice] "CLK at 1 MHz from 0.5 us to 310 us" \
    [pwl_source clk clk_src 1.0 0.5 310.0]
write_include [file join $output clock_100khz.spice] "CLK at 100 kHz from 5 us to 5.2 ms" \
    [pwl_source clk clk_src 10.0 5.0 5200.0]
