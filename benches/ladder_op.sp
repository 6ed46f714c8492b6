GAUSE ladder operating points: ratio of every code with TONE high and low
* KLU: with Sparse the slow_cold operating point of the extracted ladder fails gmin and source
* stepping, and the transient operating point that follows ends in NaN.
* reltol 5e-5, abstol at its default 1 pA: at reltol 1e-6 or abstol 1 fA the class-AB follower's
* Newton iterations never meet the test, operating points fall through gmin and source stepping
* into a transient operating point that stops up to 13 mV short of the follower's balance, and a
* run takes 400 to 500 s. Measured at tt with ladder and follower extracted, reltol 1e-5 lost one
* of 33 operating points; with all five blocks extracted 2e-5 lost one (code 13, 0.6 % off) and
* 5e-5 none, and 5e-5 agrees with 2e-5 on every other ratio to the nine digits printed.
.options klu reltol=5e-5 vntol=1e-12

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}

* CONTROL LEVELS
Vtone tone 0 {vdd}
Ven en_i 0 {vdd}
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

* ONE RHIGH UNIT, for the branch currents
Vunit unit_top vcm 1m
Xunit unit_top vcm 0 rhigh w=1e-6 l=40e-6 m=1 b=0

* CHOPPER, LADDER AND FOLLOWER
* The follower's input loads OUT and its output holds the T-switches' middle nodes
Ibias 0 ibias {ibias}
Ribias ibias 0 100Meg
Xbias ibias en_i ibp pd en_bias vddl_bias rdy vdd 0 gause_bias
Xchopper tone en_i vrefp vrefn top vdd 0 vcm gause_chopper
Xladder top out vcm
+ step15 step14 step13 step12 step11 step10 step9 step8 step7 step6 step5 step4 step3 step2 step1 vddl 0 drv gause_ladder
Xfollower out drv drv ibp pd vdd 0 gause_follower

.control
set num_threads=1
op
let level = v(vdd)
set vhigh = $&level
set largest = 0

* CODES 0 TO 15, THERMOMETER
* Each switch is read at its own code, where its branch carries the most current. Ron/R2 is the
* ratio of the high-to-low changes across switch and branch, so junction leakage drops out.
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $n > 0
    alter vstep$n dc = $vhigh
    set node = xladder.b$n
  else
    set node = vcm
  end
  alter vtone dc = $vhigh
  op
  let above = v(out) - v(vcm)
  let across = v(out) - v($node)
  let below = v($node) - v(vcm)
  let replica = v(xladder.rtap) - v(out)
  let upper = v(top) - v(xladder.rtap)
  set highplot = $curplot
  alter vtone dc = 0
  op
  let ratio = ({$highplot}.above - (v(out) - v(vcm))) / (v(vrefp) - v(vrefn))
  if $n < 10
    echo "ratio_0$n = $&ratio"
  else
    echo "ratio_$n = $&ratio"
  end
  if $n = 0
    * OPEN BRANCHES ON THE LOW PLATEAU
    * Current from VCM up each R2 into its open switch, from the drop across R2 and its
    * conductance in units (parallel strings over their lengths, as drawn)
    let unit = 1e-3 / (-i(vunit))
    compose branch_units values 0.025 0.037037 0.055556 0.083333 0.129167 0.2 0.285714 0.45 0.666667 1.05 1.5 2.333333 3.5 5.5 8
    let index = 0
    let total = 0
    foreach branch 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let current = 1e12 * (v(vcm) - v(xladder.b$branch)) * branch_units[index] / unit
      let total = total + current
      let index = index + 1
      if $branch < 10
        echo "open_pa_0$branch = $&current"
      else
        echo "open_pa_$branch = $&current"
      end
    end
    echo "open_pa_total = $&total"
    let inside_low = 1e6 * (v(out) - v(top))
    let inside_high = 1e6 * ({$highplot}.v(top) - {$highplot}.v(vcm) - {$highplot}.above)
    echo "out_inside_low_uv = $&inside_low"
    echo "out_inside_high_uv = $&inside_high"
  end
  if $n > 0
    let fraction = ({$highplot}.across - (v(out) - v($node))) / ({$highplot}.below - (v($node) - v(vcm)))
    if fraction > $largest
      set largest = $&fraction
    end
  end
end

* REPLICA AT CODE 15, THEN THE LARGEST FRACTION
let fraction = ({$highplot}.replica - (v(xladder.rtap) - v(out))) / ({$highplot}.upper - (v(top) - v(xladder.rtap)))
if fraction > $largest
  set largest = $&fraction
end
let ron_frac_max = 100 * $largest
echo "ron_frac_max_pct = $&ron_frac_max"
.endc
.end
