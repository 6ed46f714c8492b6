* Estimated wire loads of the GAUSE top level. The drawn and extracted blocks (gause_ladder and
* gause_follower) bring their own wiring, so their nets (TOP, OUT, DRV, IBP and the ladder foot)
* are not in this file. The foot wire's drawn resistance is printed by layout/gause_ladder.tcl.

.subckt gause_wires ELEC ATEST VDDL VSS

* Signal nets
Celec ELEC VSS 150f
Catest ATEST VSS 100f

* Logic supply
Cvddl VDDL VSS 100f

.ends
