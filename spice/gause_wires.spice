* Estimated wire loads of the GAUSE top level. A block that is drawn and extracted brings its
* own wiring, so its nets leave this file.

.subckt gause_wires TOP OUT DRV ELEC ATEST FOOT VCM VDDL IBP VSS

* Ladder foot to the VCM pin on its own wide wire (architecture budget under 3 Ohm)
Rfoot FOOT VCM 2

* Signal nets
Ctop TOP VSS 30f
Cout OUT VSS 20f
Cdrv DRV VSS 150f
Celec ELEC VSS 150f
Catest ATEST VSS 100f

* Supplies and bias
Cvddl VDDL VSS 100f
Cibp IBP VSS 50f

.ends
