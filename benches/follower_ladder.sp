Loop gain of the follower alone, broken at INM, with the real chopper and ladder at code 0 as its source

.param level=0

* SOURCES
Vdd vdd 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 500
Vrefp vrefp_source 0 {vrefp}
Vrefn vrefn_source 0 {vrefn}
Vtone tone 0 {level*vdd}
Vstep step 0 0
Vinject inject 0 dc 0 ac 1

.include follower_parts.spice

* CHOPPER AND LADDER AT CODE 0
* Each copy has its own chopper, ladder and 500 Ohm to each reference, so the two share only
* ideal sources.
.subckt ladder_source tone vdd vrefp_source vrefn_source vcm step out drv vss
Rrefp vrefp_source vrefp 500
Rrefn vrefn_source vrefn 500
Xchopper tone vdd vrefp vrefn top vdd vss vcm gause_chopper
Xladder top out vcm step step step step step step step step step step step step step step step vdd vss drv gause_ladder
.ends

* E_LOW ON ELEC
* Lbreak closes the loop at DC for the operating point, and Cbreak injects the AC test signal at INM.
Xbias_low ibp_low vdd 0 follower_bias
Xsource_low tone vdd vrefp_source vrefn_source vcm step inp_low drv_low 0 ladder_source
Xfollower_low inp_low inm_low drv_low ibp_low 0 vdd 0 gause_follower
Cwire_low drv_low 0 1p                          $ top-level DRV wire estimate
Lbreak_low drv_low inm_low 1g
Cbreak_low inm_low inject 1
Xdivider_low drv_low elec_low 0 follower_divider
Cpad_low elec_low 0 1p
Crecord_low elec_low 0 10p
Rseries_low elec_low electrode_low 10k
Rfaradic_low electrode_low vcm 90k
Cdouble_low electrode_low vcm 1.5n

* E_HIGH ON ELEC
Xbias_high ibp_high vdd 0 follower_bias
Xsource_high tone vdd vrefp_source vrefn_source vcm step inp_high drv_high 0 ladder_source
Xfollower_high inp_high inm_high drv_high ibp_high 0 vdd 0 gause_follower
Cwire_high drv_high 0 1p                        $ top-level DRV wire estimate
Lbreak_high drv_high inm_high 1g
Cbreak_high inm_high inject 1
Xdivider_high drv_high elec_high 0 follower_divider
Cpad_high elec_high 0 1p
Crecord_high elec_high 0 10p
Rseries_high elec_high electrode_high 50k
Rfaradic_high electrode_high vcm 450k
Cdouble_high electrode_high vcm 330p

.control
set num_threads=1

* BOTH OUTPUT LEVELS
foreach step 0 1
  alterparam level=$step
  reset
  ac dec 40 1 100meg
  let gain_low = -v(drv_low)/v(inm_low)
  let gain_high = -v(drv_high)/v(inm_high)
  let db_low = db(gain_low)
  let db_high = db(gain_high)
  let phase_low = 180/pi*cph(gain_low)
  let phase_high = 180/pi*cph(gain_high)
  meas ac ugf_low when db_low=0 fall=1
  meas ac ugf_high when db_high=0 fall=1
  meas ac crossing_low find phase_low at=ugf_low
  meas ac crossing_high find phase_high at=ugf_high
  meas ac dc_low find db_low at=1
  meas ac dc_high find db_high at=1
  let pm_low = 180 + crossing_low
  let pm_high = 180 + crossing_high
  let ugf_low_khz = ugf_low/1e3
  let ugf_high_khz = ugf_high/1e3
  set level_name = vrefn
  if $step = 1
    set level_name = vrefp
  end
  echo "pm_e_low_{$level_name}_deg = $&pm_low"
  echo "pm_e_high_{$level_name}_deg = $&pm_high"
  echo "ugf_e_low_{$level_name}_khz = $&ugf_low_khz"
  echo "ugf_e_high_{$level_name}_khz = $&ugf_high_khz"
  echo "loop_gain_e_low_{$level_name}_db = $&dc_low"
  echo "loop_gain_e_high_{$level_name}_db = $&dc_high"
  set pm_low_{$step} = "$&pm_low"
  set pm_high_{$step} = "$&pm_high"
end

* WORST CASE
let margins = vector(4)
let margins[0] = $pm_low_0
let margins[1] = $pm_high_0
let margins[2] = $pm_low_1
let margins[3] = $pm_high_1
let worst_pm = vecmin(margins)
echo "worst_pm_deg = $&worst_pm"
.endc

.end
