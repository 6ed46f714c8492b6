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

# An ngspice ASCII raw file of the signals {name corners ...} on the union of their corners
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
