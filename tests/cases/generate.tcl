#!/usr/bin/env tclsh
# Writes the synthetic raw files of tests/cases. Every signal is piecewise linear, so each
# figure the post scripts extract has an exact answer, given in tests/cases/answers.tcl.

set here [file dirname [file normalize [info script]]]
source [file join $here answers.tcl]

# usage: tclsh generate.tcl [OUTPUT_FOLDER]
set output [expr {$argc > 0 ? [lindex $argv 0] : $here}]

set period 100e-6
set half [expr {$period / 2}]
set edge 5e-9
set vdd 1.2
set span [expr {$answers::vrefp - $answers::vrefn}]

# PIECEWISE-LINEAR SIGNALS
# A signal is a list of {time value} corners; it holds its first and last values beyond them.
proc pwl_value {corners t} {
    set previous [lindex $corners 0]
    if {$t <= [lindex $previous 0]} { return [lindex $previous 1] }
    foreach corner [lrange $corners 1 end] {
        lassign $previous t0 v0
        lassign $corner t1 v1
        if {$t <= $t1} {
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $corner
    }
    return [lindex $previous 1]
}

# Logic pin: 0 V, then each listed time toggles it with a 5 ns edge centred there
proc logic_pin {toggles {start 0}} {
    global vdd edge
    set level [expr {$start ? $vdd : 0.0}]
    set corners [list [list 0.0 $level]]
    foreach t $toggles {
        lappend corners [list [expr {$t - $edge / 2}] $level]
        set level [expr {$vdd - $level}]
        lappend corners [list [expr {$t + $edge / 2}] $level]
    }
    return $corners
}

proc constant {value} { return [list [list 0.0 $value]] }

# Square wave about zero: levels is a list of {from_time high low}; each tone edge moves the
# output after delay, as a straight ramp taking rise or fall seconds from the record of that time.
# Each time in changes moves the output to its new level within the same half period.
proc square {edges levels ramps delay stop {changes {}}} {
    set events {}
    foreach t $edges { lappend events [list $t 1] }
    foreach t $changes { lappend events [list $t 0] }
    set corners [list [list 0.0 0.0]]
    set state 0
    set started 0
    set current 0.0
    foreach event [lsort -real -index 0 $events] {
        lassign $event t toggle
        if {$toggle} {
            set state [expr {!$state}]
            set started 1
        } elseif {!$started} {
            continue
        }
        lassign [level_at $levels $t] high low
        lassign [level_at $ramps $t] rise fall
        set target [expr {$state ? $high : $low}]
        set ramp [expr {$state ? $rise : $fall}]
        lappend corners [list [expr {$t + $delay}] $current] [list [expr {$t + $delay + $ramp}] $target]
        set current $target
    }
    lappend corners [list $stop $current]
    return $corners
}

proc level_at {table t} {
    set result [lrange [lindex $table 0] 1 end]
    foreach row $table {
        if {[lindex $row 0] <= $t} { set result [lrange $row 1 end] }
    }
    return $result
}

proc write_raw {path title signals} {
    set times {}
    foreach {name corners} $signals {
        foreach corner $corners { lappend times [lindex $corner 0] }
    }
    set times [lsort -real -unique $times]
    set channel [open $path w]
    puts $channel "Title: $title"
    puts $channel "Date: none"
    puts $channel "Plotname: Transient Analysis"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [expr {[llength $signals] / 2 + 1}]"
    puts $channel "No. Points: [llength $times]"
    puts $channel "Variables:"
    puts $channel "\t0\ttime\ttime"
    set index 0
    foreach {name corners} $signals {
        puts $channel "\t[incr index]\t$name\t[expr {[string match i(* $name] ? {current} : {voltage}}]"
    }
    puts $channel "Values:"
    set point 0
    foreach t $times {
        puts $channel " $point\t[format %.15e $t]"
        foreach {name corners} $signals {
            puts $channel "\t[format %.15e [pwl_value $corners $t]]"
        }
        incr point
    }
    close $channel
}

# Sum of two signals on the corners of both
proc add_signals {a b} {
    set times {}
    foreach corner [concat $a $b] { lappend times [lindex $corner 0] }
    set result {}
    foreach t [lsort -real -unique $times] {
        lappend result [list $t [expr {[pwl_value $a $t] + [pwl_value $b $t]}]]
    }
    return $result
}

proc scale_signal {signal factor {offset 0.0}} {
    set result {}
    foreach corner $signal {
        lappend result [list [lindex $corner 0] [expr {$offset + $factor * [lindex $corner 1]}]]
    }
    return $result
}

# NORMAL-MODE RECORD: 16 codes stepped by ATT, periods_per_code whole periods each. With one
# period per code the output moves to the new level at each ATT step, as DRV does, since the
# step comes in the low half just before the rise that is timed.
proc normal_record {path errors rise_ramps fall_ramps means {polarity 1} {periods_per_code 3}} {
    global period half span vdd
    set start 20e-6
    set stop [expr {$start + (16 * $periods_per_code + 1) * $period}]
    set tone_edges {}
    for {set t $start} {$t < $stop - $half} {set t [expr {$t + $half}]} { lappend tone_edges $t }
    set levels {}
    set ramps {}
    set currents {}
    set att_toggles {3 {} 2 {} 1 {} 0 {}}
    set previous 0
    for {set code 0} {$code < 16} {incr code} {
        # Code changes in the middle of a low half
        set from [expr {$start + $code * $periods_per_code * $period - $half / 2}]
        set amplitude [expr {$polarity * 0.5 * [dict get $answers::ratios $code] * $span * (1 + [lindex $errors $code] / 100.0)}]
        lappend levels [list $from $amplitude [expr {-$amplitude}]]
        lappend ramps [list $from [lindex $rise_ramps $code] [lindex $fall_ramps $code]]
        lappend currents [list $from [expr {1e-9 * [lindex $means $code]}]]
        foreach bit {3 2 1 0} {
            if {(($code >> $bit) & 1) != (($previous >> $bit) & 1)} { dict lappend att_toggles $bit $from }
        }
        set previous $code
    }
    set tone [logic_pin $tone_edges]
    set changes {}
    if {$periods_per_code == 1} {
        foreach row [lrange $levels 1 end] { lappend changes [lindex $row 0] }
    }
    set output [square $tone_edges $levels $ramps $answers::delay $stop $changes]

    # VCM carries the ladder current's ripple, in phase with the tone
    set vcm [scale_signal [square $tone_edges {{0 30e-6 -30e-6}} {{0 1e-9 1e-9}} 0 $stop] 1.0 $answers::vcm]
    # The current swings with equal ramps, so its mean over a period is the code's own
    set swing [square $tone_edges $levels {{0 1e-6 1e-6}} $answers::delay $stop]
    set current [add_signals [scale_signal $swing [expr {1.0 / 110e3}]] [step_signal $currents]]

    write_raw $path "generated by tests/cases/generate.tcl; do not edit" [list \
        v(vdd) [constant $vdd] \
        v(tone) $tone \
        v(att3) [logic_pin [dict get $att_toggles 3]] \
        v(att2) [logic_pin [dict get $att_toggles 2]] \
        v(att1) [logic_pin [dict get $att_toggles 1]] \
        v(att0) [logic_pin [dict get $att_toggles 0]] \
        v(vrefp_src) [constant $answers::vrefp] \
        v(vrefn_src) [constant $answers::vrefn] \
        v(vcm) $vcm \
        v(xdut.drv) [add_signals $output $vcm] \
        v(elec) [add_signals [scale_signal $output 0.5] $vcm] \
        i(vel) $current]
}

# FALLING-CODE RECORD: code 15 from the start, then codes 14 down to 0, each ATT step 21 us
# after a TONE edge and each code held for its number of periods in holds
proc falling_record {path errors means holds} {
    global period half span vdd
    set start 20e-6
    set first [expr {$start + 3 * $period + 21e-6}]
    set stop [expr {$first + $period * [expr [join $holds +]]}]
    set tone_edges {}
    for {set t $start} {$t < $stop} {set t [expr {$t + $half}]} { lappend tone_edges $t }
    set steps [list 0.0 15]
    set t $first
    for {set code 14} {$code >= 0} {incr code -1} {
        lappend steps $t $code
        set t [expr {$t + $period * [lindex $holds [expr {14 - $code}]]}]
    }
    set levels {}
    set currents {}
    set changes {}
    set att_toggles {3 {} 2 {} 1 {} 0 {}}
    set previous 15
    foreach {from code} $steps {
        set amplitude [expr {0.5 * [dict get $answers::ratios $code] * $span * (1 + [lindex $errors $code] / 100.0)}]
        lappend levels [list $from $amplitude [expr {-$amplitude}]]
        lappend currents [list $from [expr {1e-9 * [lindex $means $code]}]]
        if {$from > 0} { lappend changes $from }
        foreach bit {3 2 1 0} {
            if {(($code >> $bit) & 1) != (($previous >> $bit) & 1)} { dict lappend att_toggles $bit $from }
        }
        set previous $code
    }
    set tone [logic_pin $tone_edges]
    set output [square $tone_edges $levels {{0 1e-6 1e-6}} $answers::delay $stop $changes]
    set vcm [scale_signal [square $tone_edges {{0 30e-6 -30e-6}} {{0 1e-9 1e-9}} 0 $stop] 1.0 $answers::vcm]

    # A swing of one size for every code has no mean over any whole period
    set swing [square $tone_edges {{0 50e-3 -50e-3}} {{0 1e-6 1e-6}} $answers::delay $stop]
    set current [add_signals [scale_signal $swing [expr {1.0 / 110e3}]] [step_signal $currents]]

    write_raw $path "generated by tests/cases/generate.tcl; do not edit" [list \
        v(vdd) [constant $vdd] \
        v(tone) $tone \
        v(att3) [logic_pin [dict get $att_toggles 3] 1] \
        v(att2) [logic_pin [dict get $att_toggles 2] 1] \
        v(att1) [logic_pin [dict get $att_toggles 1] 1] \
        v(att0) [logic_pin [dict get $att_toggles 0] 1] \
        v(vrefp_src) [constant $answers::vrefp] \
        v(vrefn_src) [constant $answers::vrefn] \
        v(vcm) $vcm \
        v(xdut.drv) [add_signals $output $vcm] \
        v(elec) [add_signals [scale_signal $output 0.5] $vcm] \
        i(vel) $current]
}

# SUPPLY RECORD: code 0, then code 15 from 300.25 us for two whole periods with its error in
# percent, first_error in the first period and last_error in the second
proc supply_record {path first_error last_error} {
    global period half span vdd
    set stop 521e-6
    set tone_edges {}
    for {set t 20e-6} {$t < $stop} {set t [expr {$t + $half}]} { lappend tone_edges $t }
    set fine [expr {0.5 * [dict get $answers::ratios 15] * $span}]
    set first [expr {$fine * (1 + $first_error / 100.0)}]
    set last [expr {$fine * (1 + $last_error / 100.0)}]
    set coarse [expr {0.5 * $span}]
    set levels [list [list 0 $coarse -$coarse] [list 300.25e-6 $first -$first] [list 419e-6 $last -$last]]
    set output [square $tone_edges $levels {{0 1e-6 1e-6}} $answers::delay $stop {300.25e-6}]
    set vcm [constant $answers::vcm]
    set step [logic_pin {300.25e-6}]
    write_raw $path "generated by tests/cases/generate.tcl; do not edit" [list \
        v(vdd) [constant $vdd] \
        v(tone) [logic_pin $tone_edges] \
        v(att3) $step \
        v(att2) $step \
        v(att1) $step \
        v(att0) $step \
        v(vrefp_src) [constant $answers::vrefp] \
        v(vrefn_src) [constant $answers::vrefn] \
        v(vcm) $vcm \
        v(xdut.drv) [scale_signal $output 1.0 $answers::vcm]]
}

# Steps held from each row's time: rows of {from value}
proc step_signal {rows} {
    set corners [list [list 0.0 [lindex $rows 0 1]]]
    set value [lindex $rows 0 1]
    foreach row [lrange $rows 1 end] {
        lassign $row from next
        lappend corners [list $from $value] [list [expr {$from + 1e-9}] $next]
        set value $next
    }
    return $corners
}

# LOOPBACK RECORD: TEST_EN rises, and a TEST_STEP pulse 2 us into a high half steps the code
# within that period, one code per period; optionally the code steps to sleep_code, EN is low
# for sleep_time, and codes_after codes follow the wake-up
proc loop_record {path ratio_errors {skew 0} {sleep {}} {codes_after 16}} {
    global period half span vdd
    set start 20e-6
    set test_en_rise 10e-6
    set latency 25e-6
    set rise $start
    set codes [list [list 0.0 0]]
    set step_times {}
    set en_toggles {}

    if {$sleep ne ""} {
        lassign $sleep sleep_code sleep_time
        for {set code 1} {$code <= $sleep_code} {incr code} {
            set rise [expr {$rise + $period}]
            lappend step_times [expr {$rise + 2e-6}]
            lappend codes [list [expr {$rise + $latency}] $code]
        }
        set asleep [expr {$rise + $period + $half / 2}]
        set wake [expr {$asleep + $sleep_time}]
        lappend en_toggles $asleep $wake
        lappend codes [list $asleep 0]
        set rise [expr {$start + (floor(($wake + 100e-6 - $start) / $period) + 1) * $period}]
    }
    for {set code 1} {$code < $codes_after} {incr code} {
        set rise [expr {$rise + $period}]
        lappend step_times [expr {$rise + 2e-6}]
        lappend codes [list [expr {$rise + $latency}] $code]
    }
    set stop [expr {$rise + 2 * $period}]
    set tone_edges {}
    for {set e $start} {$e < $stop - $half} {set e [expr {$e + $half}]} { lappend tone_edges $e }
    set changes {}
    foreach row $codes {
        lassign $row from code
        lappend changes $from
        set shown [expr {($code + $skew) % 16}]
        set amplitude [expr {0.5 * [dict get $answers::ratios $shown] * $span}]
        lappend levels [list $from $amplitude [expr {-$amplitude}]]
        set gain [expr {0.5 * (1 + [lindex $ratio_errors $code] / 100.0)}]
        lappend atest_levels [list $from [expr {$gain * $amplitude}] [expr {-$gain * $amplitude}]]
    }
    set ramps {{0 1e-6 1e-6}}
    set output [square $tone_edges $levels $ramps $answers::delay $stop $changes]
    set atest [square $tone_edges $atest_levels $ramps $answers::delay $stop $changes]
    set vcm [constant $answers::vcm]
    write_raw $path "generated by tests/cases/generate.tcl; do not edit" [list \
        v(vdd) [constant $vdd] \
        v(tone) [logic_pin $tone_edges] \
        v(en) [logic_pin $en_toggles 1] \
        v(rst_n) [constant $vdd] \
        v(test_en) [logic_pin [list $test_en_rise]] \
        v(test_step) [logic_pin [lsort -real [concat $step_times [lmap s $step_times {expr {$s + 25e-6}}]]]] \
        v(vrefp_src) [constant $answers::vrefp] \
        v(vrefn_src) [constant $answers::vrefn] \
        v(vcm) $vcm \
        v(xdut.drv) [scale_signal $output 1.0 $answers::vcm] \
        v(atest) [scale_signal $atest 1.0 $answers::vcm]]
}

# STARTUP RECORD: the output envelope grows linearly after EN rises
proc startup_record {path} {
    global period half vdd
    set stop 420e-6
    set tone_edges {}
    for {set t 20e-6} {$t < $stop - $half} {set t [expr {$t + $half}]} { lappend tone_edges $t }
    set amplitude 0.075
    set output [square $tone_edges [list [list 0 $amplitude -$amplitude]] {{0 1e-6 1e-6}} $answers::delay $stop]
    lassign $answers::startup_envelope begin end
    set envelope [list {0.0 0.0} [list $begin 0.0] [list $end 1.0]]
    set corners {}
    set times {}
    foreach corner [concat $output $envelope] { lappend times [lindex $corner 0] }

    # The product is linear between corners except on the ramps, which the script skips.
    # A corner every microsecond lets it interpolate past the windows it skips.
    for {set t 0.0} {$t < $stop} {set t [expr {$t + 1e-6}]} { lappend times $t }
    foreach t [lsort -real -unique $times] {
        lappend corners [list $t [expr {$answers::vcm + [pwl_value $output $t] * [pwl_value $envelope $t]}]]
    }
    write_raw $path "generated by tests/cases/generate.tcl; do not edit" [list \
        v(vdd) [constant $vdd] \
        v(tone) [logic_pin $tone_edges] \
        v(en) [logic_pin [list $answers::startup_enable]] \
        v(vcm) [constant $answers::vcm] \
        v(xdut.drv) $corners]
}

# CASES
set channel [open [file join $output code_table.csv] w]
puts $channel "# generated by tests/cases/generate.tcl; do not edit"
puts $channel "code,ratio,attenuation,pp_mv"
dict for {code ratio} $answers::ratios {
    puts $channel [format "%d,%.9g,%.6g,%.6g" $code $ratio [expr {1.0 / $ratio}] [expr {$ratio * 150}]]
}
close $channel
normal_record [file join $output normal_early.raw] $answers::errors_early $answers::rise_early $answers::fall_early $answers::means_early
normal_record [file join $output normal_late.raw] $answers::errors_late $answers::rise_late $answers::fall_late $answers::means_late
normal_record [file join $output normal_bad.raw] $answers::errors_bad $answers::rise_late $answers::fall_late $answers::means_bad
normal_record [file join $output normal_swapped.raw] $answers::errors_early $answers::rise_early $answers::fall_early $answers::means_early -1
normal_record [file join $output normal_single.raw] $answers::errors_late $answers::rise_late $answers::fall_late $answers::means_late 1 1
falling_record [file join $output normal_falling.raw] $answers::errors_early $answers::means_early $answers::falling_holds
falling_record [file join $output normal_falling_bad.raw] $answers::errors_bad $answers::means_bad $answers::falling_holds
supply_record [file join $output supply.raw] $answers::clock_first_error $answers::clock_error
supply_record [file join $output supply_bad.raw] 0.4 $answers::clock_error_bad
loop_record [file join $output loop_early.raw] $answers::loop_errors_early
loop_record [file join $output loop_late.raw] $answers::loop_errors_late
loop_record [file join $output loop_skewed.raw] $answers::loop_errors_early 1
loop_record [file join $output chain_loop.raw] $answers::loop_errors_late 0 [list 6 100e-6] 2
loop_record [file join $output chain_loop_ahead.raw] $answers::loop_errors_late 1 [list 6 100e-6] 2
loop_record [file join $output chain_loop_short.raw] $answers::loop_errors_late 0 [list 6 100e-6] 1
startup_record [file join $output startup.raw]

# Logs of the ladder bench: one whole, one without code 7, one with a garbled code 9
set whole {}
dict for {code ratio} $answers::ratios {
    lappend whole [format "ratio_%02d = %.9g" $code $ratio]
}
lappend whole "ron_frac_max_pct = 0.372"
foreach {name lines} [list \
        ladder_op.log $whole \
        ladder_op_missing.log [lreplace $whole 7 7] \
        ladder_op_garbled.log [lreplace $whole 9 9 "ratio_09 = 2.4e-0x"]] {
    set channel [open [file join $output $name] w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Logs of the ladder bench with some codes off their declared ratios: code {percent ...}
proc ladder_log {path errors} {
    set lines {}
    dict for {code ratio} $answers::ratios {
        if {[dict exists $errors $code]} {
            set ratio [expr {$ratio * (1.0 + 0.01 * [dict get $errors $code])}]
        }
        lappend lines [format "ratio_%02d = %.9g" $code $ratio]
    }
    lappend lines "ron_frac_max_pct = 0.372"
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}
ladder_log [file join $output ladder_low.log] $answers::ladder_low
ladder_log [file join $output ladder_high.log] $answers::ladder_high
set sample 0
foreach errors $answers::ladder_samples {
    ladder_log [file join $output ladder_sample_[incr sample].log] $errors
}

# A raw file cut off inside its values
set channel [open [file join $output normal_early.raw] r]
set text [read $channel]
close $channel
set channel [open [file join $output garbled.raw] w]
puts -nonewline $channel [string range $text 0 [expr {[string length $text] * 2 / 3}]]
close $channel
