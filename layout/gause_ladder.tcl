# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gause_ladder.tcl
# Writes build/gds/gause_ladder.gds and exits non-zero on any error, leaving no GDS behind.

set root [file dirname [file dirname [file normalize [info script]]]]
set gds_path [file join $root build gds gause_ladder.gds]
file delete -force $gds_path
file mkdir [file dirname $gds_path]

if {[catch {
    source [file join $root layout ladder_plan.tcl]
    source [file join $root layout ladder_draw.tcl]
    gds write $gds_path

    # Magic writes rhigh without nSD and EXTBlock
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    puts [exec $python [file join $root layout ladder_implants.py] $gds_path]
} message]} {
    puts stderr "gause_ladder: $message"
    file delete -force $gds_path
    exit 1
}
quit -noprompt
