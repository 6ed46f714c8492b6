# usage: tclsh settling.tcl RAW [RAW ...]
source [file join [file dirname [info script]] bench.tcl]

# Tone periods as {code {rise fall end}}, where end is 1 % of the time from the fall ahead of
# the next rise or, where ATT steps in the low half, ahead of that step. The switch gates couple
# into OUT as soon as ATT crosses, and the chopper as soon as TONE starts its ramp, so the last
# sample before either edge can already sit outside the band of the fine codes.
proc edge_periods {vectors} {
    set changes {}
    foreach pin {v(att3) v(att2) v(att1) v(att0)} {
        lappend changes {*}[bench::edges $vectors $pin both]
    }
    set result {}
    foreach period [bench::tone_periods $vectors] {
        lassign $period rise fall next
        set stop $next
        foreach t $changes {
            if {$t > $fall && $t < $stop} { set stop $t }
        }
        set end [expr {$stop - 0.01 * ($stop - $fall)}]
        set code [bench::att_code $vectors [expr {$rise + 0.01 * ($end - $rise)}]]
        if {$code == [bench::att_code $vectors [expr {$end - 0.01 * ($end - $fall)}]]} {
            lappend result [list $code [list $rise $fall $end]]
        }
    }
    return $result
}

bench::main {
    if {[llength $argv] == 0} { error "usage: settling.tcl RAW \[RAW ...\]" }
    set worst 0.0
    foreach raw_path $argv {
        set vectors [rawfile::read $raw_path]
        set time [rawfile::vector $vectors time]
        set drv [bench::against_vcm $vectors v(xdut.drv)]
        set last [bench::last_of_each [edge_periods $vectors]]
        set name [file rootname [file tail $raw_path]]
        for {set code 0} {$code < 16} {incr code} {
            if {![dict exists $last $code]} { error "$raw_path: no whole period at code $code" }
            set period [dict get $last $code]
            lassign $period rise fall next
            lassign [bench::levels $time $drv $period] high low
            set band [expr {0.01 * abs($high - $low)}]
            set rising [wave::settle $time $drv $rise $fall $high $band]
            set falling [wave::settle $time $drv $fall $next $low $band]
            set worst [expr {max($worst, $rising, $falling)}]
            bench::figure [format %s_code_%02d_rise_us $name $code] [expr {1e6 * $rising}]
            bench::figure [format %s_code_%02d_fall_us $name $code] [expr {1e6 * $falling}]
        }
    }
    bench::figure worst_settle_us [expr {1e6 * $worst}]
}
