GAUSE output noise at ELEC: .noise of the enabled chip with the chopper held, codes 0 and 15, E_low and E_high
* The sequencer is replaced by its static outputs, because a .noise operating point of its
* flip-flops is not defined; at a held code its outputs sit at the rails through on devices.
* The electrode's resistors are noiseless, so the figures are the chip's own noise.
.options reltol=2e-5 vntol=1e-12

* SUPPLY, REFERENCES AND BIAS, AS THE FIXTURE FEEDS THEM
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vrefp} ac 1
Vrefn vrefn_src 0 {vrefn}
Vcm vcm_src 0 {vcm}
Rrefp vrefp_src vrefp 500
Rrefn vrefn_src vrefn 500
Rcm vcm_src vcm 500
Ibias 0 ibias {ibias}
Ribias ibias 0 100Meg

* CONTROL LEVELS
Vtone tone 0 {vdd}
Ven en 0 {vdd}
Vtest_en test_en 0 0
Vstep1 step1 0 0
Vstep2 step2 0 0
Vstep3 step3 0 0
Vstep4 step4 0 0
Vstep5 step5 0 0
Vstep6 step6 0 0
Vstep7 step7 0 0
Vstep8 step8 0 0
Vstep9 step9 0 0
Vstep10 step10 0 0
Vstep11 step11 0 0
Vstep12 step12 0 0
Vstep13 step13 0 0
Vstep14 step14 0 0
Vstep15 step15 0 0

* SIGNAL PATH
Xbias ibias en ibp pd en_i vddl_bias rdy vdd 0 gause_bias
Xchopper tone en_i vrefp vrefn top vdd 0 vcm gause_chopper
Xladder top out vcm
+ step15 step14 step13 step12 step11 step10 step9 step8 step7 step6 step5 step4 step3 step2 step1 vddl_bias 0 drv gause_ladder
Xfollower out drv drv ibp pd vdd 0 gause_follower
Xrefmux drv elec atest vcm test_en vdd 0 gause_refmux

* PAD, TESTER AND ELECTRODE (E_low; E_high is rs=50k rp=450k cp=330p)
Celec elec 0 11p
Ratest atest 0 10Meg
Catest atest 0 20p
.param rs=10k rp=90k cp=1.5n
Rs elec electrode {rs} noisy=0
Rp electrode vcm {rp} noisy=0
Cp electrode vcm {cp}

* RESISTOR NOISE CHECK
* One rhigh and one rppd unit and an ideal resistor, each fed 1 nA, so the kit's resistors can be
* set beside the simulator's own 4kTR at the run's temperature
Vcheck_high check_high_a 0 0 ac 1
Xcheck_high check_high_a check_high 0 rhigh w=1e-6 l=40e-6 m=1 b=0
Icheck_high 0 check_high 1n
Vcheck_ppd check_ppd_a 0 0 ac 1
Xcheck_ppd check_ppd_a check_ppd 0 rppd w=2e-6 l=38.42e-6 m=1 b=0
Icheck_ppd 0 check_ppd 1n
Vcheck_ideal check_ideal_a 0 0 ac 1
Rcheck_ideal check_ideal_a check_ideal 50k
Icheck_ideal 0 check_ideal 1n

.control
set num_threads=1

* RESISTOR NOISE CHECK
* Each total over 100 to 200 Hz is ten times the density, so the ratio below is the device's noise
* over 4kTR of its own resistance, 1 where the kit's resistor makes thermal noise
op
let r_ideal = v(check_ideal) / 1n
let r_high = v(check_high) / 1n
let r_ppd = v(check_ppd) / 1n
set op_plot = $curplot
noise v(check_ideal) vcheck_ideal lin 2 100 200
let ideal = onoise_total
set ideal_plot = $curplot
setplot $op_plot
foreach device high ppd
  noise v(check_$device) vcheck_$device lin 2 100 200
  let ratio = onoise_total / {$ideal_plot}.ideal * sqrt({$op_plot}.r_ideal / {$op_plot}.r_$device)
  echo "noise_ratio_r$device = $&ratio"
  setplot $op_plot
end
let vhigh = v(vdd)
set vhigh = $&vhigh

* ELECTRODES, CHOPPER STATES AND CODES
* ELEC against VCM, the voltage across the electrode, integrated from 1 Hz to 10 kHz
set worst = 0
set electrode_high = 0
foreach electrode elow ehigh
  if $electrode_high = 1
    alterparam rs = 50k
    alterparam rp = 450k
    alterparam cp = 330p
    reset
  end
  set tone_level = $vhigh
  foreach tone _tonehigh _tonelow
    alter vtone dc = $tone_level
    set step_level = 0
    foreach code _code00 _code15
      foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        alter vstep$n dc = $step_level
      end
      noise v(elec, vcm) vrefp dec 10 1 10k
      let total = 1e6 * onoise_total
      echo "noise_uv_$electrode$tone$code = $&total"
      if total > $worst
        set worst = $&total
      end
      setplot previous
      let low = 1e9 * onoise_spectrum[0]
      let high = 1e9 * onoise_spectrum[40]
      echo "density_1hz_nv_$electrode$tone$code = $&low"
      echo "density_10khz_nv_$electrode$tone$code = $&high"
      set step_level = $vhigh
    end
    set tone_level = 0
  end
  set electrode_high = 1
end
let ratio = 100 * $worst / 300
echo "noise_uv_worst = $worst"
echo "noise_to_smallest_pp_pct = $&ratio"
.endc
.end
