# usage: tclsh startup.tcl RAW
source [file join [file dirname [info script]] bench.tcl]

# Samples this soon after a TONE edge are the settling row's, not the wake-up's
set edge_window 10e-6

bench::main {
    lassign $argv raw_path
    if {$raw_path eq ""} { error "usage: startup.tcl RAW" }
    set vectors [rawfile::read $raw_path]
    set time [rawfile::vector $vectors time]
    set drv [bench::against_vcm $vectors v(xdut.drv)]
    set enable [bench::edges $vectors v(en) rise]
    if {[llength $enable] != 1} { error "expected one rising EN edge, found [llength $enable]" }
    set enable [lindex $enable 0]

    set periods [bench::tone_periods $vectors]
    if {[llength $periods] == 0 || [lindex $periods end 0] <= $enable} {
        error "no whole TONE period after EN rises"
    }
    lassign [bench::levels $time $drv [lindex $periods end]] high low
    set band [expr {0.01 * abs($high - $low)}]
    set edges [lsort -real [bench::edges $vectors v(tone) both]]
    set tone [rawfile::vector $vectors v(tone)]
    set threshold [bench::threshold $vectors]

    # Last time after EN rises that DRV lies outside the band of its own half period,
    # interpolated to where it re-enters
    set last_out $enable
    set edge_index 0
    set previous {}
    foreach t $time v $drv level $tone {
        if {$t <= $enable} { continue }
        while {$edge_index < [llength $edges] && [lindex $edges $edge_index] <= $t} { incr edge_index }
        if {$edge_index > 0 && $t - [lindex $edges [expr {$edge_index - 1}]] < $edge_window} {
            set previous {}
            continue
        }
        set expected [expr {$level > $threshold ? $high : $low}]
        set error [expr {abs($v - $expected)}]
        if {$error > $band} {
            set last_out $t
        } elseif {$previous ne "" && [lindex $previous 1] > $band} {
            lassign $previous t0 e0
            set last_out [expr {$t0 + ($e0 - $band) * ($t - $t0) / ($e0 - $error)}]
        }
        set previous [list $t $error]
    }
    if {$last_out >= [lindex $periods end 0]} {
        error "DRV has not settled by the last whole period"
    }
    bench::figure settled_pp_mv [expr {1e3 * ($high - $low)}]
    bench::figure wake_us [expr {1e6 * ($last_out - $enable)}]
}
