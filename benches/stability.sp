Stability of the follower on the real chopper, ladder and loads, normal and loopback mode

* With the ladder attached, a direct Newton operating point at slow_cold runs away on some cases
* (with Sparse and with KLU) and leaves NaN in the kit's OSDI states, so no later case converges.
* Skipping it for a single gmin step converges every case at every corner, and gives the same
* margins as KLU within 0.001 deg at tt and fast_hot.
.option method=gear reltol=1e-4 noopiter gminsteps=1
.param rvcm=500      $ the VCM pin's source; a review run sets it near 0
.include ../spice/gause_wires.spice

* SHARED SOURCES
Vdd vdd 0 {vdd}
Vrefp vrefp_source 0 {vrefp}
Vrefn vrefn_source 0 {vrefn}
Vcm vcm_source 0 {vcm}
Vtone tone_source 0 0
Ven en_source 0 {vdd}
Vtest_on test_on_source 0 {vdd}
Vtest_off test_off_source 0 0
Vinject inject 0 dc 0 ac 1

* STEP LINES, SET TO THE RAILS BY THE CONTROL BLOCK
Vstep01 step1 0 0
Vstep02 step2 0 0
Vstep03 step3 0 0
Vstep04 step4 0 0
Vstep05 step5 0 0
Vstep06 step6 0 0
Vstep07 step7 0 0
Vstep08 step8 0 0
Vstep09 step9 0 0
Vstep10 step10 0 0
Vstep11 step11 0 0
Vstep12 step12 0 0
Vstep13 step13 0 0
Vstep14 step14 0 0
Vstep15 step15 0 0

* SIGNAL PATH WITH THE DRV-TO-INM TIE BROKEN
* Each copy has its own bias and its own 500 Ohm to every reference, so the copies share only
* ideal sources and do not load one another.
.subckt signal_path vdd vrefp_source vrefn_source vcm_source tone_source en_source test_en_source
+ inject elec atest vcm
+ step15 step14 step13 step12 step11 step10 step9 step8
+ step7 step6 step5 step4 step3 step2 step1
Rrefp vrefp_source vrefp 500
Rrefn vrefn_source vrefn 500
Rcm vcm_source vcm {rvcm}
Ibias 0 ibias {ibias}
Rbias ibias 0 100meg
Cbias ibias 0 1p
Ren en_source en 1k
Rtone tone_source tone 1k
Rtest test_en_source test_en 1k
Xbias ibias en ibp pd en_i vddl rdy vdd 0 gause_bias
Xchopper tone en_i vrefp vrefn top vdd 0 vcm gause_chopper
Xladder top out vcm
+ step15 step14 step13 step12 step11 step10 step9 step8
+ step7 step6 step5 step4 step3 step2 step1 vddl 0 drv gause_ladder
Xfollower out inm drv ibp pd vdd 0 gause_follower
Xrefmux drv elec atest vcm test_en vdd 0 gause_refmux
Xwires elec atest vddl 0 gause_wires
Cload drv 0 1p                $ design load of the follower
Lbreak drv inm 1g
Cbreak inm inject 1
Cpad elec 0 1p
Crecord elec 0 10p
.ends

* NORMAL MODE WITH E_LOW
Xelow vdd vrefp_source vrefn_source vcm_source tone_source en_source test_off_source
+ inject elec_elow atest_elow vcm_elow
+ step15 step14 step13 step12 step11 step10 step9 step8
+ step7 step6 step5 step4 step3 step2 step1 signal_path
Rseries_elow elec_elow electrode_elow 10k
Rfaradic_elow electrode_elow vcm_elow 90k
Cdouble_elow electrode_elow vcm_elow 1.5n

* NORMAL MODE WITH E_HIGH
Xehigh vdd vrefp_source vrefn_source vcm_source tone_source en_source test_off_source
+ inject elec_ehigh atest_ehigh vcm_ehigh
+ step15 step14 step13 step12 step11 step10 step9 step8
+ step7 step6 step5 step4 step3 step2 step1 signal_path
Rseries_ehigh elec_ehigh electrode_ehigh 50k
Rfaradic_ehigh electrode_ehigh vcm_ehigh 450k
Cdouble_ehigh electrode_ehigh vcm_ehigh 330p

* LOOPBACK, NO ELECTRODE, TESTER ON ATEST
Xloopback vdd vrefp_source vrefn_source vcm_source tone_source en_source test_on_source
+ inject elec_loopback atest_loopback vcm_loopback
+ step15 step14 step13 step12 step11 step10 step9 step8
+ step7 step6 step5 step4 step3 step2 step1 signal_path
Rtester atest_loopback 0 10meg
Ctester atest_loopback 0 20p

.save v(vdd) v(xelow.drv) v(xelow.inm) v(xehigh.drv) v(xehigh.inm) v(xloopback.drv) v(xloopback.inm)

.control
set num_threads=1
op
let supply = v(vdd)
set vhigh = "$&supply"
set worst_pm = 360
set worst_case = none
set lowest_gain = 1000

* CODES 0 AND 15 WITH TONE HELD LOW, THEN HIGH
* Code 0 has the highest source resistance (R0 alone) and code 15 the most switch capacitance on
* OUT.
set wr_singlescale
set wr_vecnames
foreach level 0 1
  if $level > 0
    alter vtone dc = $vhigh
    set codes = ( 15 0 )
  else
    set codes = ( 0 15 )
  end
  foreach code $codes
    if $code < 10
      set label = "0$code"
    else
      set label = "$code"
    end
    foreach step 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
      if $step > $code
        alter vstep$step dc = 0
      else
        alter vstep$step dc = $vhigh
      end
    end
    ac dec 40 1 100meg
    foreach load elow ehigh loopback
      let gain = -v(x{$load}.drv)/v(x{$load}.inm)
      let magnitude = db(gain)
      let phase = 180/pi*cph(gain)
      meas ac ugf when magnitude=0 fall=1
      meas ac crossing find phase at=ugf
      meas ac dc_gain find magnitude at=1
      meas ac dc_phase find phase at=1
      * cph can unwrap a whole turn off at low frequency, so the margin is folded into -180 to 180
      let pm = 180 + crossing
      let pm = pm - 360*floor((pm + 180)/360)
      let ugf_khz = ugf/1e3
      wrdata stability_{$load}_tone{$level}_code{$label}.dat magnitude phase
      echo "pm_{$load}_tone{$level}_code{$label}_deg = $&pm"
      echo "ugf_{$load}_tone{$level}_code{$label}_khz = $&ugf_khz"
      echo "gain_{$load}_tone{$level}_code{$label}_db = $&dc_gain"
      echo "phase_dc_{$load}_tone{$level}_code{$label}_deg = $&dc_phase"
      if pm < $worst_pm
        set worst_pm = "$&pm"
        set worst_case = "{$load} with TONE at {$level} and code {$label}"
      end
      if dc_gain < $lowest_gain
        set lowest_gain = "$&dc_gain"
      end
    end
    destroy all
  end
end

echo "worst case: $worst_case"
echo "worst_pm_deg = $worst_pm"
echo "loop_gain_db = $lowest_gain"
.endc

.end
