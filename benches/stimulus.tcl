#!/usr/bin/env tclsh
# Writes the logic-pin sources of every bench, one include each in benches/pins/.
# Every 5 ns edge is a straight ramp with a corner every 1 ns (0.5 ns in the amplitude bench,
# below). The kit's PSP103 and r3_cmc models have no limiting, so a time step that jumps across
# a logic edge can send a Newton iterate to NaN, from which ngspice never recovers ("Timestep
# too small"); the corners cut the step along the ramp without changing the waveform.

# usage: tclsh stimulus.tcl [OUTPUT_FOLDER]
set here [file dirname [file normalize [info script]]]
set output [expr {$argc > 0 ? [lindex $argv 0] : [file join $here pins]}]

# Times in us
set edge 0.005
set corners_per_edge 5

# Four decimals in us keep 0.5 ns apart at any record length
proc format_time {us} {
    return "[string trimright [string trimright [format %.4f $us] 0] .]u"
}

proc format_level {share} {
    if {$share == 0} { return 0 }
    if {$share == 1} { return "{vdd}" }
    return "{[format %.1f $share]*vdd}"
}

# PWL corners of a logic pin that starts at initial and toggles at each time, each edge a
# ramp from that time
proc pin_points {toggles initial} {
    global edge corners_per_edge
    set level $initial
    set points [list "0 [format_level $level]"]
    foreach t [lsort -real $toggles] {
        for {set i 0} {$i <= $corners_per_edge} {incr i} {
            set share [expr {double($i) / $corners_per_edge}]
            if {!$level} {
                set value $share
            } else {
                set value [expr {1.0 - $share}]
            }
            lappend points "[format_time [expr {$t + $edge * $share}]] [format_level $value]"
        }
        set level [expr {!$level}]
    }
    return $points
}

proc wrap {head points tail} {
    set lines {}
    set line "$head[lindex $points 0]"
    foreach point [lrange $points 1 end] {
        if {[string length $line] + [string length $point] > 95} {
            lappend lines $line
            set line "+ $point"
        } else {
            append line " $point"
        }
    }
    lappend lines "$line$tail"
    return [join $lines "\n"]
}

# Closing of a PWL source; delay names a parameter that shifts the whole wave, for decks
# that run two records
proc pwl_tail {delay} {
    return [expr {$delay eq "" ? ")" : ") td={$delay}"}]
}

# A wave that a delay holds back shows its first value meanwhile. With held_low, a first value
# that is high is written low whenever the delay parameter is set, so the other record sees
# the pin low.
proc pin {name toggles {initial 0} {delay ""} {held_low 0}} {
    if {[llength $toggles] == 0} {
        return "V$name ${name}_src 0 [format_level $initial]"
    }
    set points [pin_points $toggles $initial]
    if {$held_low && $initial} {
        set points [lreplace $points 0 0 "0 {$delay > 0 ? 0 : vdd}"]
    }
    return [wrap "V$name ${name}_src 0 PWL(" $points [pwl_tail $delay]]
}

# TOGGLE LISTS
proc square {first period stop} {
    set result {}
    for {set t $first} {$t < $stop} {set t [expr {$t + $period}]} {
        lappend result $t [expr {$t + $period / 2.0}]
    }
    return $result
}

proc pulses {starts width} {
    set result {}
    foreach t $starts { lappend result $t [expr {$t + $width}] }
    return $result
}

proc series {first step count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} { lappend result [expr {$first + $i * $step}] }
    return $result
}

# Toggles of ATT[bit] for a list of {time code} steps; a step at time 0 sets the first code
proc att_toggles {steps bit} {
    set result {}
    set previous 0
    foreach {t code} $steps {
        if {$t > 0 && ((($code ^ $previous) >> $bit) & 1)} { lappend result $t }
        set previous $code
    }
    return $result
}

proc att_pins {steps {delay ""}} {
    set first 0
    if {[llength $steps] > 0 && [lindex $steps 0] == 0} { set first [lindex $steps 1] }
    set lines {}
    foreach bit {3 2 1 0} {
        lappend lines [pin att$bit [att_toggles $steps $bit] [expr {($first >> $bit) & 1}] $delay [expr {$delay ne ""}]]
    }
    return [join $lines "\n"]
}

# Code n from first + (n - 1) * step, up to code 15
proc code_steps {first step} {
    set result {}
    for {set code 1} {$code < 16} {incr code} {
        lappend result [expr {$first + ($code - 1) * $step}] $code
    }
    return $result
}

# Code 15 from the start, then codes 14 down to 0 from first, each held for its number of
# tone periods in holds
proc falling_code_steps {first holds} {
    set result {0 15}
    set t $first
    set code 14
    foreach hold $holds {
        lappend result $t $code
        set t [expr {$t + 100.0 * $hold}]
        incr code -1
    }
    return $result
}

proc total {values} {
    return [expr [join $values +]]
}

# The RDY comparator trips between stimulus corners after a wake-up, and a step across its
# edge into the sequencer's clear stalls the same way. This source drives only its own
# resistor, so it adds nothing to the circuit but a time point every 1 ns for 2 us.
proc wake_breakpoints {rise {delay ""}} {
    set points {}
    for {set i 0} {$i <= 2000} {incr i} {
        lappend points "[format_time [expr {$rise + 0.001 * $i}]] [expr {$i % 2}]"
    }
    return [join [list [wrap "Vwake wake 0 PWL(0 0 " $points [pwl_tail $delay]] "Rwake wake 0 1k"] "\n"]
}

proc normal_mode {} {
    return [join [list [pin en {} 1] [pin test_en {}] [pin test_step {}] [pin rst_n {} 1]] "\n"]
}

proc write_pins {name title body} {
    global output
    file mkdir $output
    set channel [open [file join $output $name.spice] w]
    puts $channel "* $title, written by benches/stimulus.tcl; do not edit"
    puts $channel $body
    close $channel
}

# BENCHES
proc tone {stop} { return [pin tone [square 20.0 100.0 $stop]] }

# With corners every 1 ns, one of the 30 mismatch samples stalled at an ATT edge once the ladder
# had its T-switches. Every 0.5 ns carried all 33 runs through, in less time at trtol 20 than
# 1 ns took at the default.
set corners_per_edge 10

# Code 0 reads 0.012 points lower in its first period than in a second one (tt), from the
# electrode charging away from the operating point
write_pins amplitude "ATT steps on the TONE rising edges, one period per code" \
    [join [list [tone 1630.0] [pin clk {}] [att_pins [code_steps 120.0 100.0]] [normal_mode]] "\n"]
set corners_per_edge 5

# E_low behind Rdivider, with the 11 pF of pad and recording input on ELEC, crosses its mean
# 21.0 us after each TONE edge in the periodic steady state of every code (20.8 to 21.1 us over
# the Rdivider corners). ATT steps only there, so the swing leaves no charge on the double layer.
# What remains is the step of the mean current itself, which at fast_hot grows to 1.25 nA from
# code 1 to code 0 and settles with the electrode's 71 to 77 us. The low codes are therefore
# held longer. The codes run from 15 down, so the operating point starts at the smallest swing.
set mean_crossing 21.0
set charge_holds {1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5 2 2 2.5 2.5 3.5}
set charge_first [expr {220.0 + $mean_crossing}]
set charge_stop [expr {$charge_first + 100.0 * [total $charge_holds]}]
set charge_steps [falling_code_steps $charge_first $charge_holds]

write_pins charge "Code 15, then ATT down a code 21 us after a TONE edge, codes 4 to 0 held longest" \
    [join [list [tone $charge_stop] [pin clk {}] [att_pins $charge_steps] [normal_mode]] "\n"]

# One period per code. ATT steps in the middle of the low half that follows the timed fall, so
# the rise sees the new code 25 us old, as with two periods per code, and the fall is read up to
# that step.
write_pins settling "ATT steps every 100 us in the middle of a low half, code 0 200 us" \
    [join [list [tone 1725.0] [pin clk {}] [att_pins [code_steps 195.0 100.0]] [normal_mode]] "\n"]

# Code 15 first, whose operating point is close to its periodic steady state, for two whole
# tone periods. Code 0 then starts at the electrode's mean crossing, between CLK edges, so the
# supply average over the next period sees no charging of the double layer.
write_pins supply "Normal mode at code 15, then code 0, with CLK at 1 MHz" \
    [join [list [tone 350.0] [pin clk [square 0.5 1.0 342.0]] [att_pins {0 15 241.25 0}] [normal_mode]] "\n"]

write_pins powerdown "EN low at code 15 with TONE and CLK at 1 MHz running" \
    [join [list [tone 150.0] [pin clk [square 0.5 1.0 150.0]] [att_pins {0 15}] \
        [pin en {} 0] [pin test_en {}] [pin test_step {}] [pin rst_n {} 1]] "\n"]

write_pins startup "EN rises at 45 us at code 0, CLK low" \
    [join [list [tone 230.0] [pin clk {}] [att_pins {}] [pin en {45.0}] \
        [pin test_en {}] [pin test_step {}] [pin rst_n {} 1] [wake_breakpoints 45.0]] "\n"]

write_pins vcm_source "Normal mode at code 15, CLK low" \
    [join [list [tone 330.0] [pin clk {}] [att_pins {0 15}] [normal_mode]] "\n"]

# TEST_EN rises at 10 us, and the first TEST_STEP pulse comes at least 5 CLK periods later, as
# the pin rule asks. In the loopback bench each 25 us pulse starts 2 us into a high half, so
# the sequencer's three-CLK latency ends before that period's plateau windows.
write_pins loopback "Loopback on a 100 kHz CLK, one code per TONE period from 120 us" \
    [join [list [tone 1625.0] [pin clk [square 5.0 10.0 1630.0]] [att_pins {}] [pin en {} 1] \
        [pin test_en {10.0}] [pin test_step [pulses [series 122.0 100.0 15] 25.0]] [pin rst_n {} 1]] "\n"]

# Code 15 is reached by 15 pulses of 25 us every 45 us, before the plateaus of the period from 720 us
write_pins vcm_loopback "Loopback on a 100 kHz CLK, stepped to code 15 by 720 us" \
    [join [list [tone 825.0] [pin clk [square 5.0 10.0 830.0]] [att_pins {}] [pin en {} 1] \
        [pin test_en {10.0}] [pin test_step [pulses [series 62.0 45.0 15] 25.0]] [pin rst_n {} 1]] "\n"]

# Two records from zero. The loopback record steps to code 6 by 340 us, holds EN low from
# 425 to 525 us, and steps once at 822 us; its waves are held at their first value by
# td=1 s in the normal record, whose ATT waves are held so in the loopback record.
write_pins chain "Loopback through a power-down (parameter loop_delay), then 16 codes by ATT (normal_delay)" \
    [join [list [tone $charge_stop] \
        [pin clk [square 5.0 10.0 930.0] 0 loop_delay] \
        [att_pins $charge_steps normal_delay] \
        [pin en {425.0 525.0} 1 loop_delay] \
        [pin test_en {10.0} 0 loop_delay] \
        [pin test_step [pulses [concat [series 62.0 50.0 6] 822.0] 25.0] 0 loop_delay] \
        [pin rst_n {} 1] \
        [wake_breakpoints 525.0 loop_delay]] "\n"]

# Codes 15, 10, 5 and 0, each stepped at the electrode's mean crossing after a TONE edge, code 0
# held two periods
write_pins model "Codes 15, 10, 5 and 0 by ATT at the mean crossing, CLK low" \
    [join [list [tone 741.0] [pin clk {}] [att_pins [list 0 15 241.0 10 391.0 5 541.0 0]] [normal_mode]] "\n"]
