# Pin edges, codes and amplitudes shared by the post scripts

set script_dir [file dirname [file normalize [info script]]]
source [file join $script_dir rawfile.tcl]
source [file join $script_dir waveform.tcl]
source [file join $script_dir codes.tcl]

namespace eval bench {}

# Logic threshold: half the supply at the start of the record
proc bench::threshold {vectors} {
    return [expr {0.5 * [lindex [rawfile::vector $vectors v(vdd)] 0]}]
}

proc bench::edges {vectors pin direction} {
    set time [rawfile::vector $vectors time]
    return [wave::crossings $time [rawfile::vector $vectors $pin] [threshold $vectors] $direction]
}

# Whole periods of the TONE pin
proc bench::tone_periods {vectors} {
    return [wave::periods [edges $vectors v(tone) rise] [edges $vectors v(tone) fall]]
}

# Last whole TONE period of a record read from path
proc bench::last_tone_period {vectors path} {
    set periods [tone_periods $vectors]
    if {[llength $periods] == 0} { error "$path: no whole TONE period" }
    return [lindex $periods end]
}

# A node against the VCM pin
proc bench::against_vcm {vectors node} {
    return [wave::difference [rawfile::vector $vectors $node] [rawfile::vector $vectors v(vcm)]]
}

# Plateau levels of one period: {high low}, the mean of the last 20 % of each half
proc bench::levels {time values period} {
    lassign $period rise fall next
    return [list [wave::plateau $time $values $rise $fall] [wave::plateau $time $values $fall $next]]
}

proc bench::pp {time values period} {
    lassign [levels $time $values $period] high low
    return [expr {$high - $low}]
}

# Code set by the ATT pins
proc bench::att_code {vectors t} {
    set bits {}
    foreach pin {v(att3) v(att2) v(att1) v(att0)} {
        lappend bits [rawfile::vector $vectors $pin]
    }
    return [wave::bus_code [rawfile::vector $vectors time] $bits [threshold $vectors] $t]
}

# Times at which any ATT pin crosses the logic threshold
proc bench::att_edges {vectors} {
    set result {}
    foreach pin {v(att3) v(att2) v(att1) v(att0)} {
        lappend result {*}[bench::edges $vectors $pin both]
    }
    return [lsort -real $result]
}

# The whole tone period that ends where each code ends, at its last ATT edge or at the end of
# the record, as a dict from code to {start stop}. The window need not start on a TONE edge,
# because ATT may step at any point of a period.
proc bench::last_windows {vectors} {
    set time [rawfile::vector $vectors time]
    set periods [bench::tone_periods $vectors]
    if {[llength $periods] == 0} { error "no whole TONE period" }
    lassign [lindex $periods end] rise fall next
    set span [expr {$next - $rise}]
    set windows [dict create]
    foreach stop [concat [bench::att_edges $vectors] [lindex $time end]] {
        set start [expr {$stop - $span}]
        if {$start < [lindex $time 0]} { continue }
        set code [bench::att_code $vectors [expr {$start + 0.01 * $span}]]
        if {$code == [bench::att_code $vectors [expr {$stop - 0.01 * $span}]]} {
            dict set windows $code [list $start $stop]
        }
    }
    return $windows
}

# Code the sequencer should hold: TEST_STEP rising edges since the last rise of EN, RST_N or
# TEST_EN. The sequencer takes three CLK periods to see an edge, and the benches place every
# edge at least that long before the windows they measure, so pin times serve.
proc bench::sequencer_code {restarts steps t} {
    set start -Inf
    foreach restart $restarts {
        if {$restart < $t} { set start [expr {max($start, $restart)}] }
    }
    set count 0
    foreach step $steps {
        if {$step > $start && $step < $t} { incr count }
    }
    return [expr {$count % 16}]
}

proc bench::restarts {vectors} {
    set result {}
    foreach pin {v(en) v(rst_n) v(test_en)} {
        lappend result {*}[edges $vectors $pin rise]
    }
    return $result
}

# Every whole period whose code holds from end to end, as {code period}. With from = 0.4 the
# code need only hold over both plateau windows, as in loopback, where TEST_STEP lands early
# in the high half.
proc bench::coded_periods {periods code_of {from 0.01}} {
    set result {}
    foreach period $periods {
        lassign $period rise fall next
        set span [expr {$next - $rise}]
        set code [{*}$code_of [expr {$rise + $from * $span}]]
        if {$code == [{*}$code_of [expr {$next - 0.01 * $span}]]} {
            lappend result [list $code $period]
        }
    }
    return $result
}

# Keep the last period of each code
proc bench::last_of_each {coded} {
    set result [dict create]
    foreach item $coded {
        dict set result {*}$item
    }
    return $result
}

# Last whole period of each code set by the ATT pins, as a dict code -> period
proc bench::last_att_periods {vectors {from 0.01}} {
    return [last_of_each [coded_periods [tone_periods $vectors] [list bench::att_code $vectors] $from]]
}

# "commit ID" of the checkout, with a note when anything but the generated file differs from
# it; empty outside git
proc bench::commit_note {generated} {
    if {[catch {exec git rev-parse --short HEAD} commit]} { return "" }
    set dirty [expr {[catch {exec git diff --quiet HEAD -- . :!$generated}] ? ", with uncommitted changes" : ""}]
    return "commit $commit$dirty"
}

# Whole text of a file
proc bench::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes text to a file, replacing what it held
proc bench::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Every "name = value" line of a log, as a dict; each value must be a number
proc bench::log_figures {path} {
    if {![file readable $path]} { error "$path: not readable" }
    set figures [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {![regexp {^([a-z][a-z0-9_]*) = (\S*)\s*$} $line -> name value]} { continue }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "$path: $name has an unreadable value '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc bench::reference_span {vectors} {
    set time [rawfile::vector $vectors time]
    set t [lindex $time 0]
    return [expr {[wave::value_at $time [rawfile::vector $vectors v(vrefp_src)] $t]
                  - [wave::value_at $time [rawfile::vector $vectors v(vrefn_src)] $t]}]
}

proc bench::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# Prints each code's signed ratio error under name_format and the worst magnitude under worst_name
proc bench::ratio_errors {errors name_format worst_name} {
    set worst 0.0
    for {set code 0} {$code < 16} {incr code} {
        set error_pct [dict get $errors $code]
        set worst [expr {max($worst, abs($error_pct))}]
        figure [format $name_format $code] $error_pct
    }
    figure $worst_name $worst
}

proc bench::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
