# usage: tclsh logic.tcl BENCH_LOG RESET_LOG
source [file join [file dirname [info script]] bench.tcl]
proc read_figure {path name} {
    if {[catch {open $path r} channel]} { error "$path: $channel" }
    set values [regexp -all -inline -line "^$name = (\\S+)\$" [read $channel]]
    close $channel
    if {[llength $values] != 2} { error "$path: expected one $name line, found [expr {[llength $values] / 2}]" }
    set value [lindex $values 1]
    if {![string is entier -strict $value] || $value < 0} { error "$path: $name is not a count: $value" }
    return $value
}

bench::main {
    lassign $argv bench_path reset_path
    if {$reset_path eq ""} { error "usage: logic.tcl BENCH_LOG RESET_LOG" }
    set failures [read_figure $bench_path failures]
    set unknown [read_figure $reset_path unknown_outputs]
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}
