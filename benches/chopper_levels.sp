GAUSE chopper levels: TOP with the ladder at code 15 and TOPB with its balance string, 10 kHz tone
.options klu method=gear reltol=1e-4

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vrefp}
Vrefn vrefn_src 0 {vrefn}
Vcm vcm_src 0 {vcm}
Rrefp vrefp_src vrefp 500
Rrefn vrefn_src vrefn 500
Rcm vcm_src vcm 500
Ven en_i 0 {vdd}

* TONE THROUGH 1 KOHM
* Each 5 ns edge has a corner every 0.5 ns, as in the chip's stimulus
Rtone tone_src tone 1k
Vtone tone_src 0 PWL(0 0 20u 0 20.0005u {0.1*vdd} 20.001u {0.2*vdd} 20.0015u {0.3*vdd}
+ 20.002u {0.4*vdd} 20.0025u {0.5*vdd} 20.003u {0.6*vdd} 20.0035u {0.7*vdd} 20.004u {0.8*vdd}
+ 20.0045u {0.9*vdd} 20.005u {vdd} 70u {vdd} 70.0005u {0.9*vdd} 70.001u {0.8*vdd}
+ 70.0015u {0.7*vdd} 70.002u {0.6*vdd} 70.0025u {0.5*vdd} 70.003u {0.4*vdd} 70.0035u {0.3*vdd}
+ 70.004u {0.2*vdd} 70.0045u {0.1*vdd} 70.005u 0 120u 0 120.0005u {0.1*vdd} 120.001u {0.2*vdd}
+ 120.0015u {0.3*vdd} 120.002u {0.4*vdd} 120.0025u {0.5*vdd} 120.003u {0.6*vdd}
+ 120.0035u {0.7*vdd} 120.004u {0.8*vdd} 120.0045u {0.9*vdd} 120.005u {vdd} 170u {vdd}
+ 170.0005u {0.9*vdd} 170.001u {0.8*vdd} 170.0015u {0.7*vdd} 170.002u {0.6*vdd}
+ 170.0025u {0.5*vdd} 170.003u {0.4*vdd} 170.0035u {0.3*vdd} 170.004u {0.2*vdd}
+ 170.0045u {0.1*vdd} 170.005u 0 220u 0 220.0005u {0.1*vdd} 220.001u {0.2*vdd}
+ 220.0015u {0.3*vdd} 220.002u {0.4*vdd} 220.0025u {0.5*vdd} 220.003u {0.6*vdd}
+ 220.0035u {0.7*vdd} 220.004u {0.8*vdd} 220.0045u {0.9*vdd} 220.005u {vdd} 270u {vdd}
+ 270.0005u {0.9*vdd} 270.001u {0.8*vdd} 270.0015u {0.7*vdd} 270.002u {0.6*vdd}
+ 270.0025u {0.5*vdd} 270.003u {0.4*vdd} 270.0035u {0.3*vdd} 270.004u {0.2*vdd}
+ 270.0045u {0.1*vdd} 270.005u 0 320u 0 320.0005u {0.1*vdd} 320.001u {0.2*vdd}
+ 320.0015u {0.3*vdd} 320.002u {0.4*vdd} 320.0025u {0.5*vdd} 320.003u {0.6*vdd}
+ 320.0035u {0.7*vdd} 320.004u {0.8*vdd} 320.0045u {0.9*vdd} 320.005u {vdd} 370u {vdd}
+ 370.0005u {0.9*vdd} 370.001u {0.8*vdd} 370.0015u {0.7*vdd} 370.002u {0.6*vdd}
+ 370.0025u {0.5*vdd} 370.003u {0.4*vdd} 370.0035u {0.3*vdd} 370.004u {0.2*vdd}
+ 370.0045u {0.1*vdd} 370.005u 0)

Xdut tone en_i vrefp vrefn top vdd 0 vcm gause_chopper

* LADDER AT CODE 15
* The sequencer's decoder raises every STEP line at code 15, on the VDDL supply.
.include ../build/netlist/gause_ladder.spice
Vddl vddl 0 {vdd}
Xladder top out vcm vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl
+ vddl 0 drv gause_ladder
* DRV is the follower's output in the chip and holds the T-switches' middle nodes through the
* hold filter, so an ideal copy of OUT keeps those nodes where the chip has them
Bdrv drv 0 v = v(out)

.save v(tone) v(vrefp) v(vrefn) v(top) v(xdut.topb)

.control
set num_threads=1
set filetype=ascii
tran 0.1u 410u
write chopper_levels.raw v(tone) v(vrefp) v(vrefn) v(top) v(xdut.topb)
.endc
.end
