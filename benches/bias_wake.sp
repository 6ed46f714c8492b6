GAUSE bias wake-up: EN rises after a quiet start, VDDL under the logic's load, IBP on the follower's bias gates
.options klu method=gear reltol=1e-4

* SUPPLY AND BIAS CURRENT, as the chip's fixture drives them
Vdd vdd 0 {vdd}
Ibias 0 ibias {ibias}
Ribias ibias 0 100Meg
Cibias ibias 0 1p

* EN THROUGH 1 KOHM, rising at 10 us with a corner every 1 ns on its 5 ns edge
Ren en_src en 1k
Ven en_src 0 PWL(0 0 10u 0 10.001u {0.2*vdd} 10.002u {0.4*vdd} 10.003u {0.6*vdd}
+ 10.004u {0.8*vdd} 10.005u {vdd})

Xdut ibias en ibp pd en_i vddl rdy vdd 0 gause_bias

* LOGIC ON VDDL
* The sequencer has no decap cells, so its decoupling is CDECAP1 and CDECAP2 inside the block.
* Cseq and Rleak are the sequencer's own capacitance and leakage on VDDL, 0.43 pF and 7.6 nA
* from an AC run of the synthesised netlist at tt in reset, and Cwire the top level's VDDL wire
* estimate. The same netlist in loopback with CLK at 1 MHz drew 0.12 pC from VDDL on each CLK
* edge (0.25 uA with 8 nA of leakage), so Bswitch draws a 2 ns triangle of that charge every
* 0.5 us, scaled with VDDL.
Cseq vddl 0 430f
Rleak vddl 0 160Meg
Cwire vddl 0 100f
Vclock clock 0 PULSE(0 1 0.25u 1n 1n 1p 0.5u)
Bswitch vddl 0 I = 120u * v(clock) * max(v(vddl), 0) / {vdd}

* FOLLOWER ON IBP
* The follower's schematic with its input at VCM behind 500 Ohm, DRV tied to INM as at the top
* level, and the top level's 1 pF DRV wire estimate
.include ../build/netlist/gause_follower.spice
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 500
Xfollower vcm drv drv ibp pd vdd 0 gause_follower
Cdrv drv 0 1p

.save v(vdd) v(en) v(rdy) v(ibp) v(vddl)

.control
set num_threads=1
tran 10n 50u

* EN at the pin
let half = v(vdd)[0] / 2
meas tran t_en when v(en)=$&half rise=1

* RDY's last rise, and RDY still high at the end
meas tran t_rdy when v(rdy)=$&half rise=last
meas tran rdy_end find v(rdy) at=50u

* IBP's final value, its drift over the last 20 us, and its last exit from the 2 mV band
meas tran ibp_final avg v(ibp) from=40u to=50u
meas tran ibp_before avg v(ibp) from=30u to=40u
let ibp_error = abs(v(ibp) - ibp_final)
meas tran t_ibp when ibp_error=2m cross=last

let ibp_drift_mv = 1e3 * abs(ibp_final - ibp_before)
let rdy_us = 1e6 * (t_rdy - t_en)
let ibp_us = 1e6 * (t_ibp - t_en)
let ibp_v = ibp_final
echo "rdy_us = $&rdy_us"
echo "ibp_us = $&ibp_us"
echo "ibp_v = $&ibp_v"
echo "ibp_drift_mv = $&ibp_drift_mv"

* ready_us only when RDY ends high, IBP has stopped moving and both events follow EN
if rdy_end < 1.8 * half
  echo "error: RDY is low at the end of the record"
else
  if ibp_drift_mv > 0.5
    echo "error: IBP still moves at the end of the record"
  else
    if rdy_us <= 0 | ibp_us <= 0
      echo "error: RDY or IBP settled before EN rose"
    else
      let ready_us = rdy_us
      if ibp_us > rdy_us
        let ready_us = ibp_us
      end
      echo "ready_us = $&ready_us"
    end
  end
end
.endc
.end
