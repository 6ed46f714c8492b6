# usage: tclsh vcm_loopback.tcl RAW_500 RAW_0 RAW_E_LOW
source [file join [file dirname [info script]] bench.tcl]

# ATEST over DRV, both against the VCM pin, over the last whole TONE period of a record
proc last_ratio {path} {
    set vectors [rawfile::read $path]
    set period [bench::last_tone_period $vectors $path]
    set time [rawfile::vector $vectors time]
    set drv_pp [bench::pp $time [bench::against_vcm $vectors v(xdut.drv)] $period]
    set atest_pp [bench::pp $time [bench::against_vcm $vectors v(atest)] $period]
    return [list $drv_pp [expr {$atest_pp / $drv_pp}]]
}

bench::main {
    lassign $argv path_500 path_0 path_electrode
    if {$path_electrode eq ""} { error "usage: vcm_loopback.tcl RAW_500 RAW_0 RAW_E_LOW" }
    lassign [last_ratio $path_500] drv_500 ratio_500
    lassign [last_ratio $path_0] drv_0 ratio_0
    lassign [last_ratio $path_electrode] drv_electrode ratio_electrode
    bench::figure drv_500_uv [expr {1e6 * $drv_500}]
    bench::figure drv_0_uv [expr {1e6 * $drv_0}]
    bench::figure ratio_500 $ratio_500
    bench::figure ratio_0 $ratio_0
    bench::figure ratio_difference_pct [expr {100.0 * abs($ratio_500 / $ratio_0 - 1.0)}]
    bench::figure ratio_e_low $ratio_electrode
}
