package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $cases answers.tcl]

# Runs supply_branches.tcl on a record of tests/cases and returns its figures, or "failed"
proc branch_figures {record} {
    global root cases
    if {[catch {exec tclsh [file join $root scripts supply_branches.tcl] [file join $cases $record]} output]} {
        return [expr {[string match "error: *" $output] ? "failed" : "crashed: $output"}]
    }
    set result [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

customMatch close {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {![string is double -strict $a] || abs($a - $e) > 1e-5 * max(1.0, abs($e))} { return 0 }
    }
    return 1
}}}

test supply-branches-known "the logic is VDDL less the RDY sense leg and the ladder, and the rest is left over" -body {
    set result [branch_figures supply_branches.raw]
    list [dict get $result logic_na] [dict get $result header_own_na] [dict get $result branches_na] \
        [dict get $result left_na] [dict get $result follower_output_pct] [dict get $result vddl_drift_uv]
} -match close -result [list $answers::logic_na $answers::header_own_na $answers::branches_na \
    $answers::left_na [expr {100.0 * 2000 / $answers::branches_total_na}] $answers::vddl_drift_uv]

test supply-branches-extracted "without device names the follower stays in the remainder and the ladder in the logic" -body {
    set result [branch_figures supply_branches_extracted.raw]
    list [dict get $result left_na] [dict get $result logic_na] [dict exists $result follower_tail_na]
} -match close -result [list $answers::left_extracted_na $answers::logic_extracted_na 0]

test supply-branches-partial "a record with only part of the follower fails" -body {
    branch_figures supply_branches_partial.raw
} -result failed

test supply-branches-garbled "a raw file cut short fails" -body {
    branch_figures garbled.raw
} -result failed

test supply-branches-missing "a missing record fails" -body {
    branch_figures no_such_record.raw
} -result failed
