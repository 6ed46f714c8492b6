# usage: tclsh chopper_levels.tcl RAW
source [file join [file dirname [info script]] bench.tcl]

set delay 30e-6         ;# plateau read this long after each TONE edge
set span 0.150          ;# VREFP less VREFN at the specification's levels, V
set fewest_edges 2      ;# of each direction

bench::main {
    lassign $argv raw_path
    if {$raw_path eq ""} { error "usage: chopper_levels.tcl RAW" }
    set vectors [rawfile::read $raw_path]
    set time [rawfile::vector $vectors time]
    set tone [rawfile::vector $vectors v(tone)]
    set ports [dict create \
        vrefp [rawfile::vector $vectors v(vrefp)] \
        vrefn [rawfile::vector $vectors v(vrefn)]]
    set outputs [dict create \
        top [rawfile::vector $vectors v(top)] \
        topb [rawfile::vector $vectors v(xdut.topb)]]
    for {set i 1} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] <= [lindex $time $i-1]} {
            error "$raw_path: time does not increase at point $i"
        }
    }

    # TONE EDGES
    set low [tcl::mathfunc::min {*}$tone]
    set high [tcl::mathfunc::max {*}$tone]
    if {$high - $low < 0.5} {
        error "$raw_path: TONE swings [format %.3g [expr {$high - $low}]] V, no logic edges"
    }
    set threshold [expr {($low + $high) / 2.0}]
    set rises [wave::crossings $time $tone $threshold rise]
    set falls [wave::crossings $time $tone $threshold fall]
    if {[llength $rises] < $fewest_edges || [llength $falls] < $fewest_edges} {
        error "$raw_path: [llength $rises] rising and [llength $falls] falling TONE edges, at least $fewest_edges of each needed"
    }
    set edges {}
    foreach t $rises { lappend edges [list $t rise] }
    foreach t $falls { lappend edges [list $t fall] }
    set edges [lsort -real -index 0 $edges]

    # PLATEAUS
    # TONE high selects VREFP for TOP and VREFN for TOPB
    set worst [dict create top 0.0 topb 0.0]
    set end [lindex $time end]
    foreach edge $edges next [lrange $edges 1 end] {
        lassign $edge t direction
        set read [expr {$t + $delay}]
        if {$read > $end} {
            error "$raw_path: record ends [format %.3g [expr {1e6 * ($end - $t)}]] us after the TONE edge at [format %.6g [expr {1e6 * $t}]] us"
        }
        if {$next ne "" && [lindex $next 0] <= $read} {
            error "$raw_path: TONE edges at [format %.6g [expr {1e6 * $t}]] and [format %.6g [expr {1e6 * [lindex $next 0]}]] us leave no plateau at $delay s"
        }
        set selected [expr {$direction eq "rise" ? "vrefp" : "vrefn"}]
        set other [expr {$direction eq "rise" ? "vrefn" : "vrefp"}]
        foreach {output reference} [list top $selected topb $other] {
            set level [wave::value_at $time [dict get $outputs $output] $read]
            set target [wave::value_at $time [dict get $ports $reference] $read]
            set error_pct [expr {100.0 * abs($level - $target) / $span}]
            dict set worst $output [expr {max([dict get $worst $output], $error_pct)}]
        }
    }

    bench::figure rising_edges [llength $rises]
    bench::figure falling_edges [llength $falls]
    bench::figure top_error_pct [dict get $worst top]
    bench::figure topb_error_pct [dict get $worst topb]
    bench::figure worst_error_pct [expr {max([dict get $worst top], [dict get $worst topb])}]
}
