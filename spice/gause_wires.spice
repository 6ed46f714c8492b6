* Estimated wire loads of the GAUSE top level: the routes between blocks and to the pads. The five
* analog blocks are drawn and bring their own wiring. The ladder foot wire's drawn resistance is
* printed by layout/gause_ladder.tcl.

.subckt gause_wires ELEC ATEST VDDL VSS

* Signal nets
Celec ELEC VSS 150f
Catest ATEST VSS 100f

* Logic supply
Cvddl VDDL VSS 100f

.ends
