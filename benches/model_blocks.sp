GAUSE model parameters: ladder ratio and current by code, ladder pole, refmux resistors
.options klu reltol=1e-6 vntol=1e-12 abstol=1e-15

* SUPPLY, REFERENCES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ven en 0 {vdd}
Vrefp vrefp 0 {vrefp} ac 1
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Ibias 0 ibias {ibias}
Ribias ibias 0 100Meg
Cibias ibias 0 1p

* CONTROL LEVELS
Vtone tone 0 {vdd}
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

* LADDER AND CHOPPER
Xbias ibias en ibp pd en_i vddl rdy vdd 0 gause_bias
Xchopper tone en_i vrefp vrefn top vdd 0 vcm gause_chopper
Xladder top out vcm
+ step15 step14 step13 step12 step11 step10 step9 step8 step7 step6 step5 step4 step3 step2 step1 vddl 0 drv gause_ladder
Bdrv drv 0 v = v(out)     $ the follower's output, which holds the T-switches' middle nodes

* REFMUX, BOTH TEST_EN LEVELS
Vdrv_mux drv_mux 0 {vrefp}
Velec_mux elec_mux 0 {vcm}
Vatest_mux atest_mux 0 {vcm}
Vtest_mux test_mux 0 0
Vcm_mux vcm_mux 0 {vcm}
Xrefmux_alone drv_mux elec_mux atest_mux vcm_mux test_mux vdd 0 gause_refmux

.control
set num_threads=1
op
let level = v(vdd)
set vhigh = $&level

* CODES 0 TO 15: RATIO AND LADDER CURRENT
* The ladder current at code n leaves VREFP with TONE high; VREFN feeds only the chopper's
* balance branch then.
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $n > 0
    alter vstep$n dc = $vhigh
  end
  alter vtone dc = $vhigh
  op
  let above = v(out) - v(vcm)
  let ladder = -i(vrefp)
  let balance = -i(vrefn)
  set highplot = $curplot
  alter vtone dc = 0
  op
  let ratio = ({$highplot}.above - (v(out) - v(vcm))) / (v(vrefp) - v(vrefn))
  let ladder_current = {$highplot}.ladder
  let balance_current = {$highplot}.balance
  if $n < 10
    echo "ratio_0$n = $&ratio"
    echo "ladder_current_0$n = $&ladder_current"
  else
    echo "ratio_$n = $&ratio"
    echo "ladder_current_$n = $&ladder_current"
  end
  if $n = 0
    echo "balance_current = $&balance_current"
  end
end

* LADDER POLE AT CODE 0, TONE HIGH
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vstep$n dc = 0
end
alter vtone dc = $vhigh
ac dec 40 1 100meg
let ladder_db = db(v(out))
meas ac ladder_dc find ladder_db at=1
let ladder_corner_db = ladder_dc - 3.0103
meas ac ladder_f3 when ladder_db=ladder_corner_db fall=1
echo "ladder_f3_hz = $&ladder_f3"

* REFMUX: RDIVIDER, THEN RREF AND THE ATEST GATE WITH TEST_EN HIGH
op
let rdiv = (v(drv_mux) - v(elec_mux)) / i(vdrv_mux) * -1
echo "rdiv = $&rdiv"
alter vtest_mux dc = $vhigh
alter velec_mux dc = 0.25
op
let rref = (v(elec_mux) - v(vcm_mux)) / i(vcm_mux)
let rtest = (v(elec_mux) - v(atest_mux)) / i(vatest_mux)
echo "rref = $&rref"
echo "rtest = $&rtest"
.endc
.end
