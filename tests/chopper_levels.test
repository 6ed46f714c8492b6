package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Runs chopper_levels.tcl on a record of tests/cases and returns its figures, or "failed"
proc chopper_figures {record} {
    global root cases
    if {[catch {exec tclsh [file join $root scripts chopper_levels.tcl] [file join $cases $record]} output]} {
        return [expr {[string match "error: *" $output] ? "failed" : "crashed: $output"}]
    }
    set result [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

proc levels {record} {
    set result [chopper_figures $record]
    if {$result eq "failed" || [string match crashed* $result]} { return $result }
    return [list [dict get $result top_error_pct] [dict get $result topb_error_pct] [dict get $result worst_error_pct]]
}

customMatch close {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-5 * max(1.0, abs($e))} { return 0 }
    }
    return 1
}}}

# Errors of 45 uV on TOP and 90 uV on TOPB at the read, over a 150 mV span; each plateau slopes
# by 1 uV/us and overshoots by 5 mV at its edge
test chopper-known "each level is read 30 us after its edge against the port that TONE selects" -body {
    set result [chopper_figures chopper_known.raw]
    list [dict get $result rising_edges] [dict get $result falling_edges] \
        [dict get $result top_error_pct] [dict get $result topb_error_pct] [dict get $result worst_error_pct]
} -match close -result {4 4 0.03 0.06 0.06}

test chopper-known-top "the worst is taken from TOP when TOP has the larger error" -body {
    levels chopper_known_top.raw
} -match close -result {0.06 0.03 0.06}

test chopper-falling-first "a record whose first edge falls is judged against VREFN first" -body {
    levels chopper_falling_first.raw
} -match close -result {0.03 0.06 0.06}

# Ports 149.96 mV apart, so an output on the wrong one reads 99.97 % less or more its own error
test chopper-swapped "TOP on VREFN while TONE is high reads the whole span" -body {
    levels chopper_swapped.raw
} -match close -result {99.97 100.006667 100.006667}

test chopper-in-phase "TOPB in phase with TOP fails the 0.2 % row" -body {
    set figures [levels chopper_in_phase.raw]
    list {*}$figures [expr {[lindex $figures 2] > 0.2}]
} -match close -result {0.03 100.006667 100.006667 1}

test chopper-few-edges "two rises and one fall are too few" -body {
    chopper_figures chopper_few_edges.raw
} -result failed

test chopper-short "a record that ends 20 us after its last edge fails" -body {
    chopper_figures chopper_short.raw
} -result failed

test chopper-no-topb "a record without TOPB fails" -body {
    chopper_figures chopper_no_topb.raw
} -result failed

test chopper-garbled "a raw file cut short fails" -body {
    chopper_figures chopper_garbled.raw
} -result failed

test chopper-not-number "a raw file with a value that is no number fails" -body {
    chopper_figures chopper_not_number.raw
} -result failed

test chopper-missing "a missing record fails" -body {
    chopper_figures no_such_record.raw
} -result failed
