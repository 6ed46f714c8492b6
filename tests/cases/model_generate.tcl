#!/usr/bin/env tclsh
# Writes the synthetic records of the model bench's tests: ELEC is a square wave about VCM that
# follows TONE, with a swing set per code, on the model stimulus (codes 15, 10, 5, 0).

# usage: tclsh model_generate.tcl [OUTPUT_FOLDER]
set here [file dirname [file normalize [info script]]]
set output [expr {$argc > 0 ? [lindex $argv 0] : $here}]

set vdd 1.2
set edge 5e-9
set code_steps {0 15 241e-6 10 391e-6 5 541e-6 0}
set tone_edges {}
for {set t 20e-6} {$t < 741e-6} {set t [expr {$t + 50e-6}]} { lappend tone_edges $t }

# Swing of ELEC against VCM at each code, volts
set transistor_pp {0 0.030 5 0.004 10 0.0005 15 0.00006}
set model_pp {0 0.030 5 0.00398 10 0.000505 15 0.00006}
set double_pp {0 0.030 5 0.004 10 0.0005 15 0.00012}

proc code_at {t} {
    global code_steps
    set code [lindex $code_steps 1]
    foreach {from value} [lrange $code_steps 2 end] {
        if {$t > $from} { set code $value }
    }
    return $code
}

proc tone_high {t} {
    global tone_edges
    set count 0
    foreach e $tone_edges {
        if {$t > $e} { incr count }
    }
    return [expr {$count % 2}]
}

# Corner times: every edge and its end 5 ns later, and a few points inside each half. A level
# holds through its edge's time, so each edge is a straight ramp.
proc times {stop} {
    global tone_edges code_steps edge
    set result [list 0.0 $stop]
    foreach t $tone_edges {
        lappend result $t [expr {$t + $edge}]
        for {set k 1} {$k < 10} {incr k} { lappend result [expr {$t + $k * 5e-6}] }
    }
    foreach {t code} [lrange $code_steps 2 end] {
        lappend result $t [expr {$t + $edge}]
    }
    set kept {}
    foreach t [lsort -real -unique $result] {
        if {$t <= $stop} { lappend kept $t }
    }
    return $kept
}

proc write_record {path swings sign stop} {
    global vdd edge
    set names {v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vcm) v(elec)}
    set points [times $stop]
    set channel [open $path w]
    puts $channel "Title: model bench test record"
    puts $channel "Date: none"
    puts $channel "Plotname: Transient Analysis"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [expr {[llength $names] + 1}]"
    puts $channel "No. Points: [llength $points]"
    puts $channel "Variables:"
    puts $channel "\t0\ttime\ttime"
    set index 0
    foreach name $names { puts $channel "\t[incr index]\t$name\tvoltage" }
    puts $channel "Values:"
    set point 0
    foreach t $points {
        set code [code_at $t]
        set high [tone_high $t]
        set vcm [expr {0.2 + ($high ? 1e-5 : -1e-5)}]
        set swing [dict get $swings $code]
        set elec [expr {$vcm + $sign * ($high ? 0.5 : -0.5) * $swing}]
        set values [list $vdd [expr {$high * $vdd}]]
        foreach bit {3 2 1 0} { lappend values [expr {(($code >> $bit) & 1) * $vdd}] }
        lappend values $vcm $elec
        puts $channel " $point\t[format %.15e $t]"
        foreach value $values { puts $channel "\t[format %.15e $value]" }
        incr point
    }
    close $channel
}

write_record [file join $output model_transistor.raw] $transistor_pp 1 741e-6
write_record [file join $output model_model.raw] $model_pp 1 741e-6
write_record [file join $output model_swapped.raw] $transistor_pp -1 741e-6
write_record [file join $output model_double.raw] $double_pp 1 741e-6
write_record [file join $output model_short.raw] $transistor_pp 1 500e-6
