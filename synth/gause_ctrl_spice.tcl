#!/usr/bin/env tclsh

set ports {
  CLK RST_N RDY TEST_EN TEST_STEP
  ATT[3] ATT[2] ATT[1] ATT[0]
  STEP[15] STEP[14] STEP[13] STEP[12] STEP[11] STEP[10] STEP[9] STEP[8]
  STEP[7] STEP[6] STEP[5] STEP[4] STEP[3] STEP[2] STEP[1]
}
set supplies {VDD VDDL VSS VSS}

proc fail {message} {
  puts stderr "gause_ctrl_spice: $message"
  exit 1
}

proc slurp {path} {
  if {[catch {open $path r} channel]} { fail "cannot read $path" }
  set text [read $channel]
  close $channel
  return $text
}

proc net_name {token} {
  set name [string trimleft [string trim $token] \\]
  if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*(\[[0-9]+\])?$} $name]} {
    fail "net '$token' has no SPICE form"
  }
  return $name
}

if {[llength $argv] != 3} { fail "usage: gause_ctrl_spice.tcl NETLIST.v CELLS.spice OUT.spice" }
lassign $argv verilog_path cells_path out_path

# CELL PIN ORDER
set pin_order [dict create]
foreach line [split [slurp $cells_path] \n] {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> cell pins]} {
    dict set pin_order $cell $pins
  }
}
if {[dict size $pin_order] == 0} { fail "no .subckt in $cells_path" }

# PARSE THE GATE NETLIST
set text [slurp $verilog_path]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text

set module_ports {}
set instances {}
foreach statement [split $text \;] {
  set statement [string trim $statement]
  regsub {^endmodule\s*} $statement {} statement
  if {$statement eq ""} continue
  set keyword [lindex [split $statement " \t\n("] 0]
  switch -- $keyword {
    module {
      if {![regexp {^module\s+gause_ctrl\s*\((.*)\)$} $statement -> port_list]} {
        fail "expected module gause_ctrl"
      }
      foreach token [split $port_list ,] { lappend module_ports [net_name $token] }
    }
    input - output - wire {}
    assign { fail "assign left in the netlist: $statement" }
    default {
      if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance body]} {
        fail "cannot read statement: $statement"
      }
      if {![dict exists $pin_order $cell]} { fail "cell $cell is not in $cells_path" }
      set connections [dict create]
      foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
        if {[string trim $net] eq ""} continue
        if {[regexp {'} $net]} { fail "constant on $instance.$pin, tie cells expected" }
        dict set connections $pin [net_name $net]
      }
      lappend instances [list $cell [string trim $instance \\] $connections]
    }
  }
}

foreach port $ports {
  if {$port ni $module_ports} { fail "port $port missing from the netlist" }
}
if {[llength $module_ports] != [llength $ports]} { fail "netlist has ports beyond $ports" }

# WRITE THE SUBCIRCUIT
set out [list ".subckt gause_ctrl [join $ports] VDDL VSS"]
foreach entry $instances {
  lassign $entry cell instance connections
  set nodes {}
  foreach pin [dict get $pin_order $cell] {
    if {[dict exists $supplies $pin]} {
      lappend nodes [dict get $supplies $pin]
    } elseif {[dict exists $connections $pin]} {
      lappend nodes [dict get $connections $pin]
    } elseif {[regexp {^(Q|Q_N|X|Y|GCLK|L_HI|L_LO)$} $pin]} {
      lappend nodes "open_${instance}_$pin"
    } else {
      fail "input $pin of $instance is not connected"
    }
  }
  lappend out "X$instance [join $nodes] $cell"
}
lappend out ".ends gause_ctrl"

file mkdir [file dirname $out_path]
set channel [open $out_path w]
puts $channel [join $out \n]
close $channel
