package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Runs logic.tcl on two logs of tests/cases and returns its output, or "failed" with its message
proc logic_figures {bench reset} {
    global root cases
    if {[catch {exec tclsh [file join $root scripts logic.tcl] \
            [file join $cases $bench] [file join $cases $reset]} output]} {
        return [expr {[string match "error: *" $output] ? "failed" : "crashed: $output"}]
    }
    return $output
}

test logic-known "failures and unknown outputs as the benches print them" -body {
    logic_figures logic_bench.log logic_reset.log
} -result "failures = 2\nunknown_outputs = 3"

test logic-cut "a bench log cut short before its count fails" -body {
    logic_figures logic_bench_cut.log logic_reset.log
} -result failed

test logic-garbled "an unknown count fails" -body {
    logic_figures logic_bench.log logic_reset_garbled.log
} -result failed

test logic-missing "a missing reset log fails" -body {
    logic_figures logic_bench.log no_such_reset.log
} -result failed

test logic-strip "the stripped cell models keep no specify block and tie every delayed net" -setup {
    set folder [makeDirectory logic_strip]
} -body {
    set kit_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $kit_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]
    exec tclsh [file join $root scripts strip_specify.tcl] $kit [file join $folder cells.v]
    set channel [open [file join $folder cells.v] r]
    set text [read $channel]
    close $channel
    list [regexp {\mspecify\M} $text] [regexp {delayed_CLK = CLK\M} $text] \
        [regexp {wire\s+delayed_\w+\s*[,;]} $text]
} -cleanup {
    removeDirectory logic_strip
} -result {0 1 0}

test logic-flops "every flop of a netlist is forced and released" -setup {
    set folder [makeDirectory logic_flops]
    set netlist [makeFile "module m;\n  sg13g2_dfrbpq_1 _68_ (\n  );\n  sg13g2_dfrbpq_1 \\count\[1\] (\n  );\n  sg13g2_nand2_1 _12_ (\n  );\nendmodule\n" netlist.v $folder]
} -body {
    exec tclsh [file join $root scripts logic_flops.tcl] $netlist $folder
    set channel [open [file join $folder force_flops.svh] r]
    set text [read $channel]
    close $channel
    set text
} -cleanup {
    removeDirectory logic_flops
} -result "force dut._68_.Q = 1'bx;\nforce dut.\\count\[1\] .Q = 1'bx;\n"

test logic-no-flops "a netlist without flops fails" -setup {
    set folder [makeDirectory logic_none]
    set netlist [makeFile "module m;\n  sg13g2_nand2_1 _12_ (\n  );\nendmodule\n" netlist.v $folder]
} -body {
    catch {exec tclsh [file join $root scripts logic_flops.tcl] $netlist $folder}
} -cleanup {
    removeDirectory logic_none
} -result 1

test logic-same-circuit "a SPICE netlist with other instances than the Verilog one fails" -setup {
    set folder [makeDirectory logic_circuit]
    set netlist [makeFile "module m;\n  sg13g2_dfrbpq_1 _68_ (\n  );\n  sg13g2_nand2_1 _12_ (\n  );\nendmodule\n" netlist.v $folder]
    set same [makeFile ".subckt gause_ctrl A B\nX_12_ n1 A B VDDL VSS sg13g2_nand2_1\nX_68_ Q C D R VDDL VSS sg13g2_dfrbpq_1\n.ends gause_ctrl\n" same.spice $folder]
    set other [makeFile ".subckt gause_ctrl A B\nX_12_ n1 A B VDDL VSS sg13g2_nand2_1\nX_69_ Q C D R VDDL VSS sg13g2_dfrbpq_1\n.ends gause_ctrl\n" other.spice $folder]
} -body {
    list [catch {exec tclsh [file join $root scripts logic_flops.tcl] $netlist $folder $same}] \
        [catch {exec tclsh [file join $root scripts logic_flops.tcl] $netlist $folder $other}]
} -cleanup {
    removeDirectory logic_circuit
} -result {0 1}
