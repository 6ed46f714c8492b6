package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Runs flow.tcl on a route report and a slack log of tests/cases, and returns its output or "failed"
proc flow_figures {route slack} {
    global root cases
    if {[catch {exec tclsh [file join $root scripts flow.tcl] \
            [file join $cases $route] [file join $cases $slack]} output]} {
        return [expr {[string match "error: *" $output] ? "failed" : "crashed: $output"}]
    }
    return $output
}

test flow-known "violations are DRC errors and antenna nets, slack the worst of both corners" -body {
    flow_figures flow_route.json flow_slack.log
} -result "route_violations = 3\nsetup_slack_ns = -1.2500\nhold_slack_ns = 0.1619"

test flow-cut "a route report cut short fails" -body {
    flow_figures flow_route_cut.json flow_slack.log
} -result failed

test flow-one-corner "a slack log without the fast corner fails" -body {
    flow_figures flow_route.json flow_slack_one_corner.log
} -result failed

test flow-missing "a missing slack log fails" -body {
    flow_figures flow_route.json no_such_slack.log
} -result failed
