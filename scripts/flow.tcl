# usage: tclsh flow.tcl ROUTE_JSON SLACK_LOG
package require json
source [file join [file dirname [info script]] bench.tcl]

proc metric {metrics name path} {
    if {![dict exists $metrics $name]} { error "$path: no $name" }
    set value [dict get $metrics $name]
    if {![string is entier -strict $value]} { error "$path: $name is not a count: $value" }
    return $value
}

bench::main {
    lassign $argv route_path slack_path
    if {$slack_path eq ""} { error "usage: flow.tcl ROUTE_JSON SLACK_LOG" }

    # ROUTING
    if {[catch {json::json2dict [bench::read_text $route_path]} metrics]} { error "$route_path: $metrics" }
    set violations [expr {[metric $metrics detailedroute__route__drc_errors $route_path]
                          + [metric $metrics detailedroute__antenna__violating__nets $route_path]}]

    # SLACK: the worst over both corners
    set slack [dict create]
    foreach line [split [bench::read_text $slack_path] "\n"] {
        if {[regexp {^slack (\w+) (setup|hold) (\S+)$} $line -> corner check value]} {
            if {![string is double -strict $value]} { error "$slack_path: $corner $check slack is $value" }
            dict set slack $check $corner $value
        }
    }
    set worst [dict create]
    foreach check {setup hold} {
        foreach corner {slow fast} {
            if {![dict exists $slack $check $corner]} { error "$slack_path: no $check slack at $corner" }
        }
        dict set worst $check [expr {min([dict get $slack $check slow], [dict get $slack $check fast])}]
    }

    puts "route_violations = $violations"
    puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
    puts [format "hold_slack_ns = %.4f" [dict get $worst hold]]
}
