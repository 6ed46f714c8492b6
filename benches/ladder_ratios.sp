GAUSE drawn ladder ratios of every code from both references, loaded by the follower input
.options reltol=1e-6 vntol=1e-12 abstol=1e-15

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}

* CHOPPER OUTPUT GATES held by the rails
Xn_p top gate_p vrefp 0 sg13_lv_nmos w=2.5u l=0.13u ng=2   $ the chopper's own transmission gates
Xp_p top gate_pb vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xn_n top gate_n vrefn 0 sg13_lv_nmos w=2.5u l=0.13u ng=2
Xp_n top gate_nb vrefn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Vgate_p gate_p 0 {vdd}
Vgate_pb gate_pb 0 0
Vgate_n gate_n 0 0
Vgate_nb gate_nb 0 {vdd}

* STEP LINES FROM THE RAILS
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

Xladder top out vcm
+ step15 step14 step13 step12 step11 step10 step9 step8 step7 step6 step5 step4 step3 step2 step1 vddl 0 drv gause_ladder
Bdrv drv 0 v = v(out)     $ the follower's output, which holds the T-switches' middle nodes

* FOLLOWER INPUT
* The channel nodes follow OUT as they do in the follower at tt. Held at a fixed potential, the
* 30 pA of gate current would read as a 1.8 % error at code 0 that the follower does not have.
Xin_src in_mid out in_tail vdd sg13_lv_pmos w=16u l=4u ng=2   $ the follower's input and cascode devices
Xin_drn in_gate out in_mid vdd sg13_lv_pmos w=32u l=1u ng=4
Btail in_tail 0 v = v(out) + 0.446
Bmid in_mid 0 v = v(out) + 0.383
Vgate in_gate 0 0.345

.control
set num_threads=1
op
let level = v(vdd)
set vhigh = $&level
set largest = 0

* CODES 0 TO 15, THERMOMETER, TOP ON VREFP THEN ON VREFN
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $n > 0
    alter vstep$n dc = $vhigh
    set node = xladder.b$n
  else
    set node = vcm
  end
  alter vgate_p dc = $vhigh
  alter vgate_pb dc = 0
  alter vgate_n dc = 0
  alter vgate_nb dc = $vhigh
  op
  let above = v(out) - v(vcm)
  let across = v(out) - v($node)
  let below = v($node) - v(vcm)
  let replica = v(xladder.rtap) - v(out)
  let upper = v(top) - v(xladder.rtap)
  set highplot = $curplot
  alter vgate_p dc = 0
  alter vgate_pb dc = $vhigh
  alter vgate_n dc = $vhigh
  alter vgate_nb dc = 0
  op
  let ratio = ({$highplot}.above - (v(out) - v(vcm))) / (v(vrefp) - v(vrefn))
  if $n < 10
    echo "ratio_0$n = $&ratio"
  else
    echo "ratio_$n = $&ratio"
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
