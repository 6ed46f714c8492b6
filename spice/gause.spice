* GAUSE top level

.include gause_wires.spice

.subckt gause VDD VSS VREFP VREFN VCM IBIAS TONE CLK ATT[3] ATT[2] ATT[1] ATT[0] EN TEST_EN TEST_STEP RST_N ELEC ATEST

* BIAS, POWER-DOWN AND LOGIC SUPPLY
Xbias IBIAS EN IBP PD EN_I VDDL RDY VDD VSS gause_bias

* CODE SELECT AND SEQUENCER
Xctrl CLK RST_N RDY TEST_EN TEST_STEP ATT[3] ATT[2] ATT[1] ATT[0]
+ STEP[15] STEP[14] STEP[13] STEP[12] STEP[11] STEP[10] STEP[9] STEP[8]
+ STEP[7] STEP[6] STEP[5] STEP[4] STEP[3] STEP[2] STEP[1] VDDL VSS gause_ctrl

* SIGNAL PATH
Xchopper TONE EN_I VREFP VREFN TOP VDD VSS VCM gause_chopper
Xladder TOP OUT VCM
+ STEP[15] STEP[14] STEP[13] STEP[12] STEP[11] STEP[10] STEP[9] STEP[8]
+ STEP[7] STEP[6] STEP[5] STEP[4] STEP[3] STEP[2] STEP[1] VDDL VSS DRV gause_ladder
Xfollower OUT DRV DRV IBP PD VDD VSS gause_follower
Xrefmux DRV ELEC ATEST VCM TEST_EN VDD VSS gause_refmux

* ESTIMATED WIRING
Xwires ELEC ATEST VDDL VSS gause_wires

.ends
