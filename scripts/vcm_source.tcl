# usage: tclsh vcm_source.tcl RAW_500 RAW_0
source [file join [file dirname [info script]] bench.tcl]

# DRV against the VCM pin over the last whole TONE period of a record
proc last_pp {path} {
    set vectors [rawfile::read $path]
    set periods [bench::tone_periods $vectors]
    if {[llength $periods] == 0} { error "$path: no whole TONE period" }
    return [bench::pp [rawfile::vector $vectors time] [bench::against_vcm $vectors v(xdut.drv)] [lindex $periods end]]
}

bench::main {
    lassign $argv path_500 path_0
    if {$path_0 eq ""} { error "usage: vcm_source.tcl RAW_500 RAW_0" }
    set pp_500 [last_pp $path_500]
    set pp_0 [last_pp $path_0]
    bench::figure pp_500_uv [expr {1e6 * $pp_500}]
    bench::figure pp_0_uv [expr {1e6 * $pp_0}]
    bench::figure difference_pct [expr {100.0 * abs($pp_500 / $pp_0 - 1.0)}]
}
