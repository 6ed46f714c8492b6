GAUSE model parameters: follower with its loop broken, loop gain and output impedance
* A direct Newton operating point at slow_cold runs away here as in the stability bench, so the
* same single gmin step is taken
.option method=gear reltol=1e-4 noopiter gminsteps=1

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* FOLLOWER, LOOP BROKEN AT INM
* Lbreak holds the operating point and Cbreak injects at INM. The load is Rdivider plus Rs, which
* is what DRV sees at the tone's edges. The second copy takes a test current at DRV with its loop
* open, for the output resistance. Across the output swing the loop gain is lower than at VCM,
* where the AC runs, so two more copies give the DC transfer at both references.
.subckt model_open inp inject drv vcm vdd ibias_level=5e-7 probe=0
Ibias 0 ibias {ibias_level}
Rbias ibias 0 100Meg
Ven en 0 {vdd}
Iprobe 0 drv dc 0 ac {probe}
Xbias ibias en ibp pd en_i vddl rdy vdd 0 gause_bias
Xfollower inp inm drv ibp pd vdd 0 gause_follower
Lbreak drv inm 1g
Cbreak inm inject 1
Rload drv vcm 110k
Cload drv 0 12p
.ends

Vinp inp 0 {vcm}
Vinject inject 0 dc 0 ac 1
Xopen inp inject drv_open vcm vdd model_open ibias_level={ibias}
Xprobe inp 0 drv_probe vcm vdd model_open ibias_level={ibias} probe=1

* DC TRANSFER: each copy's loop is closed at DC, with its input at one reference
Vinp_low inp_low 0 {vrefn}
Vinp_high inp_high 0 {vrefp}
Xlow inp_low 0 drv_low vcm vdd model_open ibias_level={ibias}
Xhigh inp_high 0 drv_high vcm vdd model_open ibias_level={ibias}

.control
set num_threads=1

op
let drv_vrefn = v(drv_low)
let drv_vrefp = v(drv_high)
echo "follower_drv_vrefn = $&drv_vrefn"
echo "follower_drv_vrefp = $&drv_vrefp"

* LOOP GAIN AND OUTPUT IMPEDANCE AT VCM
ac dec 40 1 100meg
let loop_gain = -v(drv_open)/v(xopen.inm)
let loop_db = db(loop_gain)
meas ac loop_dc_db find loop_db at=1
meas ac loop_ugf when loop_db=0 fall=1
echo "loop_gain_db = $&loop_dc_db"
echo "loop_ugf_hz = $&loop_ugf"
let zout = mag(v(drv_probe))
meas ac zout_open find zout at=1
echo "zout_open = $&zout_open"
.endc
.end
