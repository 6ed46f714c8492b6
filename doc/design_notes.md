# Design notes

Each failure met while building GAUSE, with its cause and the fix. Figures are from the
schematic. Block figures come from block decks run outside signoff and not committed, and
whole-chip figures from the signoff runs named in the README.

## Follower

- **Loop gain of 53 to 55 dB in the first cut.** The lv NMOS Early voltage stays at 2 to 4 V
  even at L = 10 um, so a plain mirror load gave a first-stage gain near 80. We made the
  input pair and the mirror load self-cascoded, which brought the loop gain to 61.4 to
  72.5 dB over the three corners.
- **Systematic offset of 1.5 to 1.7 mV**, a consequence of the low first-stage gain. It fell
  to 0.05 to 0.2 mV with the self-cascodes.
- **Channel lengths outside the model.** The first sizes used L = 12 um, beyond the PSP
  card's 10 um. Every L is now 10 um or less and every finger 10 um wide or less.
- **Loop gain at fast_hot is set by the low output level.** At 70 C the mirror needs about
  0.24 V at its output while the driver's Vgs is only about 0.25 V. The driver was narrowed
  to 1.5u/1u so its gate sits higher. It still works slightly in triode at DRV = 0.125 V,
  which leaves 61.4 dB at fast_hot against the 60 dB line.
- **Random offset of 3.5 mV (3 sigma) with one 4u/10u mirror device.** An 8u/10u device
  pulled the mirror node down to 0.14 V at fast_hot. Two 4u/10u in series fixed both, and the
  nulling resistor went from 103 kOhm to 154 kOhm to bring the fast_hot margin back to 64 deg.

## Class-AB follower

The class-A stage held the supply up: its PMOS source had to carry E_low's 1.4 uA edge current
at every instant. The follower now has a PMOS pull-up MPU and an NMOS pull-down MND, driven
through a floating class-AB pair (MFN, MFP) between their gates PG and NG. Two translinear
loops set the quiescent current: VBN = Vgs(MND) + Vgs(MFN) from a replica stack of one MND
finger and an MFN copy, and VDD - VBP = Vsg(MPU) + Vsg(MFP) from the PMOS twin. Every current
in the follower is a copy of the 2u/8u unit that the IBP diode in gause_bias is made of, at
0.05 uA, so the quiescent current tracks IBIAS. The first stage keeps its self-cascoded PMOS
pair, and its 1:2 NMOS mirror is folded through MCAS into PG.

- **Driving NG straight from the first stage starves the mirror.** At 70 C an idle pull-down's
  gate sits at 0.15 V, under the 0.24 V the self-cascoded mirror needs. We fold the first
  stage's current through MCAS into PG instead, so the mirror output (FOLD) is a low-impedance
  node that MCAS holds at the mirror diode's level, and the gain is made at PG and NG.
- **Phase margin of 26 to 40 deg with a Miller capacitor on each gate.** NG follows PG only
  through the floating pair, about 1 MOhm at 25 nA, so the capacitor on NG put a pole near
  200 kHz into the pull-down path. The Miller network now sits on PG alone: 1.0 pF of cap_cmim
  behind RNULL, a 0.5u x 800u rppd of 410 kOhm. With 310 kOhm (600 um) the margin at
  fast_hot was 62 deg, with 410 kOhm 69 deg.
- **Loop gain of 47 to 53 dB with plain current sources on PG and NG.** The 0.05 uA source on
  NG set it: with an ideal source there the gain at tt rose by 19 dB. Every unit source is now a
  self-cascode (2u/8u under 8u/1u for PMOS, 2u/16u under 8u/1u for NMOS), which gives 70 dB at
  tt and 55 dB at fast_hot. At fast_hot NG leaves no room for the cascode, and an ideal source
  on NG would give 68 dB.
- **Systematic offset of 2 mV from the fold.** FOLD sat 90 mV above the mirror diode, so MOUT
  carried 7 nA more than twice the diode current. MCAS takes its gate from a replica stack
  (MCAS_REF on MMIR_REF, the diode's unit at half its current), which puts FOLD at the diode's
  level. The offset is 0.75 mV at tt and 1.31 mV at fast_hot. What is left comes from the
  self-cascode tops, which run near triode at fast_hot on PG and NG.
- **Systematic offset of 7 mV in the first cut.** The tail (1u fingers), the fold source (one
  2.5u finger) and the IBP diode (2u fingers) did not scale by their widths, and the tail drew
  0.335 uA against 0.3 uA. The fold's balance missed by 29 nA. Every ratio is now a count of
  identical fingers.
- **80 nA of power-down current through MCAS.** With PG clamped to VDD and FOLD to VSS, the
  7u/1u cascode leaked 80 nA at fast_hot with its gate at 0 V. FOLD is no longer clamped, and
  a PMOS switch MSW (on while PD is low) now sits between PG and the drains of MCAS and MFN.
  The follower leaks 3.8 nA in power-down at fast_hot.

### Operating points

The margins below are Vds - Vdsat in mV, the smaller of the two output levels (DRV at VREFN and
at VREFP), idle and with 2 uA sourced or sunk at DRV. They come from the `follower_op` bench on
the schematic:

    signoff sim crossings/gause_follower.toml follower_op --corner fast_hot --schematic --samples 0 -j 1
    signoff sim crossings/gause_follower.toml follower_op --corner ff_hot_low_vdd --schematic --samples 0 -j 1

The bench leaves out the diode-connected devices, the self-cascode bottoms, the input sources
and the power-down devices, which run at Vds = Vgs or in triode by design.

| device | fast_hot idle | fast_hot source | fast_hot sink | ff 1.08 V 70 C idle | source | sink |
|---|---|---|---|---|---|---|
| MTAIL_CAS | 479 | 479 | 479 | 271 | 271 | 271 |
| MINM_DRN | 160 | 160 | 160 | 129 | 129 | 130 |
| MINP_DRN | 115 | 117 | 114 | 90 | 92 | 89 |
| MTOP_CAS | 19 | 97 | -11 | 17 | 97 | -11 |
| MNB_PCAS | 949 | 949 | 949 | 710 | 710 | 710 |
| MC_PCAS | 868 | 868 | 868 | 629 | 629 | 629 |
| MN_PCAS | 836 | 836 | 836 | 597 | 597 | 597 |
| MFP | 804 | 749 | 746 | 569 | 513 | 508 |
| MPU | 920 | 902 | 923 | 680 | 662 | 683 |
| MOUT | 49 | 47 | 50 | 44 | 42 | 45 |
| MCAS | 760 | 686 | 792 | 527 | 451 | 558 |
| MFN | 801 | 740 | 751 | 565 | 503 | 512 |
| MBOT_CAS | -87 | -97 | -20 | -88 | -100 | -20 |
| MPREF_CAS | 544 | 544 | 544 | 310 | 310 | 310 |
| MND | -3 | -1 | -25 | -3 | -1 | -25 |

Every first-stage device and every device of the class-AB control is saturated except two. The
NMOS self-cascode top under NG (MBOT_CAS) runs 85 to 100 mV into triode at 70 C, because NG
sits at 0.13 to 0.15 V there while the self-cascode's middle node takes 0.1 V. The composite
still acts as a 2u/16u current source, and the loop gain at fast_hot is 55.4 dB with it against
68 dB with an ideal source. A lower self-cascode ratio frees the top device but costs more gain
than it returns (54.3 dB at a ratio of 16 against 55.4 dB at 64), and a narrower MND, which
would raise NG, takes MND itself out of saturation. MTOP_CAS is 11 mV short while the stage
sinks 2 uA. PSP puts Vdsat at about 4.5 thermal voltages in weak inversion (133 mV at 70 C), so
MND at DRV = 0.125 V reads -3 mV idle and -25 mV sinking 2 uA. At 4.2 thermal voltages of Vds
a subthreshold current is within exp(-4.2), 1.5 %, of its saturated value. At slow_cold the same bench shows the pull-up sourcing 2.18 uA and
the pull-down sinking 2.20 uA with DRV held at VREFN, and 2.21 and 2.20 uA at VREFP.

## Bias and logic supply

- **Power-down current of 14.7 nA at fast_hot.** Long-channel lv NMOS leak more than short
  ones at ff and 70 C (0.3u/0.5u leaks 3.3 nA, 0.3u/0.13u 0.3 nA), and the mirror leg hanging
  from IBP, which sits at VDD in power-down, leaked 4.2 nA alone. Short series switches in
  those legs, short NMOS and long PMOS in the inverters, and a 2u/0.3u header (a 10u/0.13u
  header leaks 20 nA) brought follower and bias to 3.55 nA.
- **VDDL droop of 94 mV at tt** with 2.4 pF of decoupling and the clock fed straight into the
  flops. With 10.8 pF of cap_cmim and the clock entering through the clock gate it is 40 mV at
  fast_hot.
- **RDY threshold of 45 mV**, too close to that droop. Ten sense fingers raised it to 71 to
  86 mV below VDD.

## Ladder and chopper

- **Switch resistance read wrongly at fast_hot.** Read at code 15, branch 1 carries about
  90 pA, so junction leakage swamped it. Each switch is now read at its own code, from the
  change between TONE high and low.
- **Switch 1 reached 0.417 % of its branch.** OUT swings by +-50 mV at code 1, which lowers
  the gate drive. Switches 1 to 3 were widened.
- **Stacked switch devices broke the slow_cold operating point.** The node between two off
  devices is poorly defined, and the operating point failed with the ladder attached. The
  stacks were removed.
- **Chopper power-down current of 6.3 nA at fast_hot.** The logic PMOS went to L = 0.5 um and
  the TG drivers were made smaller, giving 2.2 nA.
- **Open-switch leakage pulled code 0 down by 0.67 % at fast_hot.** An open step switch sits
  between OUT and its branch node, which R2 holds at VCM, with its gate at 0 V, so it conducts
  in subthreshold on both plateaus and most on the low one (Vgs of -0.125 V against -0.2 V).
  A conductance toward VCM cannot be cancelled by a constant current. The ladder bench at
  fast_hot (code 0, extracted ladder, follower input on OUT) read 1.08 nA coming up the open
  branches on the low plateau, 849 pA of it through R2_12 to R2_15, with OUT 945 uV inside TOP
  there against 90 uV on the high plateau. Shorter L leaks least in this kit, and a smaller R0
  does not help because the switch widths scale with it. Steps 8 to 15 are now T-switches: two
  series devices, and a hold device that ties the middle node to DRV while the step is open.
  DRV follows OUT within the follower's offset, so the device on OUT has almost no
  drain-source voltage, and the outer device's leakage goes to DRV. Each half is about twice
  the old width, trimmed by 8 to 13 % so that the on-state fraction matches the replica again
  (every code within 0.007 % of the declared table at tt). Steps 1 to 7 carry 77 pA and stay
  single switches or stacks.
- **Holding the middle nodes straight at DRV cost 4.7 deg of margin at fast_hot.** The drawn
  T-switches put 29.6 fF of wiring between OUT and the middle nodes, and with those nodes on DRV
  it fed the follower's output back to its non-inverting input. The stability bench at fast_hot
  fell from 61.5 to 56.8 deg (extracted), while the schematic moved by only 0.3 deg. A bench
  copy with 30 fF more from OUT to DRV lost a further 2.5 deg, and 30 fF from OUT to ground
  gained only 0.4 deg. The middle nodes now reach DRV through a filter of 17 rhigh units
  (1.0 MOhm) and 0.5 pF of MIM to VSS, so DRV reaches them only below about 300 kHz, and the
  same bench reads 61.3 deg. Bench copies with ideal parts gave 60.8 deg for 1 MOhm alone and
  61.9 deg for 1 MOhm with 0.5 pF. The outer devices' leakage (2.3 nA at fast_hot) crosses the
  string, so the hold sits about 2 mV off DRV and code 0 reads -0.121 % at fast_hot in the
  ladder bench, against -0.058 % with the direct hold and -0.668 % before the T-switches
  (OUT 288 uV inside TOP on the low plateau, 73 uV outside it on the high one).
- **The T-switch hold closes a small positive path at low frequency.** The open device on OUT
  keeps a subthreshold conductance at zero drain-source voltage, so DRV reaches OUT through the
  hold with a gain k of R0 times that conductance, about 0.005 at tt and 0.06 at fast_hot on
  the low plateau. In the closed loop this only scales the loop gain by 1 - k and moves OUT by
  k times the offset. With INM broken, though, the stability bench reads the return ratio
  -A/(1 - Ak). At code 0 the loop gain at 1 Hz reads 57 dB at -180 deg on the low plateau at
  tt (68 dB at 0 deg before), and at fast_hot 26 dB on the low plateau and 62 to 75 dB on the
  high one, all at -180 deg. At the crossover Ak is far below one and the margin reads true. The `loop_gain_db` that the stability bench prints is therefore no
  longer the follower's own gain.
- **Unit count against simulation time.** A 374-unit ladder held the target law within
  0.5 %. The 244-unit ladder runs faster and departs from the law by up to 1.04 % (codes 6
  and 10). Only the declared ratios are binding, and they come from the simulated ladder.

- **The loopback ratio at code 15 moved 0.21 % with the VCM source impedance.** ATEST over
  DRV read 0.49658 with the VCM source at 500 Ohm and 0.49762 at 0 Ohm (vcm_loopback bench at
  tt), against the 0.1 % that the design review asks. The tester's 10 MOhm load returns to
  ground, so about 0.5 % of the VCM pin's 62 uV ripple, the ladder current through 500 Ohm,
  reached ATEST. The chopper now drives a balance branch: a second pair of transmission gates
  puts TOPB in antiphase to TOP, and 21 rhigh units (as R0) return its current to VCM, so the
  ladder's code-15 current is cancelled at the pin and the references carry a steady load. At
  tt the two source impedances now give 0.49762 and 0.49762 (0.0014 % apart) in loopback, and
  code 15 reads 299.00 uV with both in normal mode (0.0004 % apart, against 0.044 % before).
  At code 0 the ladder draws nothing, so the balance current moves the VCM pin by 31 uV in
  antiphase and code 0 reads 0.04 points higher. The worst amplitude error went from 0.443,
  0.402 and 1.193 % to 0.402, 0.372 and 1.134 % (tt, slow_cold, fast_hot; amplitude bench on
  the schematic), and the power-down current at fast_hot from 6.17 to 6.18 nA.

## Layout

- **Via resistance in the drawn ladder.** Signed off with capacitance only, the ladder hides
  its wire resistance, so one extra run of the ladder_ratios bench used an rc extraction (a
  configuration outside git). In the first layout code 15 read 0.83 % high at tt and 1.23 %
  at fast_hot, from single via cuts of about 9 Ohm (20 Ohm at wcs), thin wires on the switch
  side and thin trunks for the fine codes. Vias along every switch strip, double cuts at the
  unit heads, wide Metal4 row wires with the fine-code and VCM trunks on TopMetal1, and OUT
  taken at the MS15 end brought code 15 to 0.10 % at tt, 0.02 % at slow_cold and 0.17 % at
  fast_hot.
- **Gate leakage in the ladder_ratios load.** A follower-input load with its channel held at a
  fixed potential turned about 30 pA of gate current into a 1.8 % error at code 0. In the
  follower the source follows the input and the gate current changes by only 6 pA between the
  two reference levels, so the bench's load now has its channel nodes follow OUT.
- **The first follower routing gave 54.4 deg at fast_hot**, against 55.9 deg on the schematic
  (follower_stability bench, worst case at VREFP with E_high). Removing extracted capacitors
  one net at a time showed 9.7 fF from INM to INP (adjacent trunks and gate buses) costing
  0.7 deg and DRV to TAIL 0.3 deg, while INP's capacitance to VDD helps because it steadies
  INP behind the 1.2 MOhm source. INP now runs beside VDD, a VDD gate bus parts INM from INP,
  and DRV is kept away from TAIL, which gave 56.05 deg.
- **Supply buses beside GATE lowered the margin to 55.81 deg.** Capacitance from GATE to ground
  adds to the first-stage load and lowers the output pole, so GATE has empty tracks on both
  sides, which gives 56.16 deg.
- **Magic's GDS lacks implants on the kit resistors.** rppd and rhigh come out without EXTBlock
  and rhigh without nSD, and LVS sees no resistor. The ladder build adds both over every
  rhigh region (`layout/ladder_implants.py`), and the follower script appends EXTBlock over
  RNULL after `gds write`.
- **Magic exits 0 when a batch script fails.** Both scripts delete their GDS first and write it
  last, and the Makefile checks that it was written.
- **The MOS generator's default vias put Metal2 over every contact.** That blocks buses across
  a row and leaves Metal2 pieces under the minimum area on narrow devices (M2.b, M2.d, M1.d).
  Both scripts draw with `viasrc 0 viadrn 0 viagate 0` and place their own via stacks.
- **Magic's `ntap` type is the kit's ntap1 well resistor.** Painted as the n-well tie of the
  T-switch inverters, it put nBuLay over each n-well (NBL.a, NBL.b and NBL.e in DRC) and LVS
  read a pnpMPA in place of the PMOS. The ties are drawn as `nsd` and `nsc`, as in the follower.

- **A Metal2 feed shorted the chopper's TOPB to VSS.** The rhigh generator puts a Metal2 pad on
  every unit head, and the feed to the first balance unit crossed the left dummy's VSS pad. TOPB
  now reaches that unit on Metal3.
- **Metal1 slivers 5 to 10 nm wide (M1.a) at the chopper's 0.13 um dummies.** Magic snaps
  coordinates given in um to 10 nm, while the generated devices have edges on the 5 nm grid. The
  chopper script gives every coordinate in 5 nm internal units, and each dummy's gate is tied to
  its left contact strip over the top of the device.
- **Metal1 spacing (M1.b) at the 0.15 um devices of the chopper and the refmux.** The generator
  widens narrow diffusions at their contacts and moves the contacts off the device's centre
  line, which put the gate stubs within 0.18 um of the contact strips. Both scripts follow the
  generator's contact positions for widths under 0.3 um and start the gate stub at least
  0.16 um above the centre.
- **LVS read 3 rppd against 2 in the first refmux.** The Rref units were listed in the wrong
  order inside each interleaved pair, so the links joined the wrong strips and left one end
  loose. Each pair is now listed high end first.

## Refmux and logic

- **Inverter leakage of 3.7 nA at fast_hot** from a 0.15u/1u NMOS. Longer lv NMOS leak more in
  this kit, so the TEST_EN inverter uses two stacked minimum-length NMOS and a 0.15u/1u PMOS,
  which brings the refmux to 0.14 nA.
- **rppd unit of 4984 Ohm** from the symbol's formula. The unit length was trimmed to 38.42 um
  so that the model gives 5.000 kOhm, and Rdivider and Rref are 20 units each.
- **Icarus rejects the kit's `sg13g2_stdcell.v`**, which has `ifnone` on edge-sensitive paths.
  The gate-level runs used a copy with the specify blocks stripped, and the logic bench will
  need the same.
- **Flops forced to X while RDY is already low stay X in RTL**, because the asynchronous reset
  acts on edges. A bench must corrupt the flops before RDY falls.
- **Yosys does not expand PDK_ROOT**, so the Makefile links the Liberty into `build/synth`.
- **The TEST_STEP margin after TEST_EN.** A rise is counted from 2.5 CLK periods after
  TEST_EN rises. The pin rule asks for 5 periods, which holds, while a 3-period rule would
  leave no margin.

## Benches

- **The ladder bench's operating points stopped converging with the class-AB follower.** At
  reltol 1e-6 and abstol 1 fA every operating point failed gmin and source stepping and fell
  back to ngspice's transient operating point, which stopped up to 13 mV short of the
  follower's balance: ratio_00 read 1.4687 at tt, and a run took 400 to 500 s. In the CI run
  of the class-AB step at that tolerance the ladder runs took 347 to 595 s, and in one mismatch sample the transient
  operating point itself failed ("timestep too small"), so the mismatch row gave no value. The
  follower alone with an ideal input shows it too, so the cause is the tolerance, not the
  ladder: the class-AB loops' Newton iterations do not settle below about 1e-5 relative. The
  deck now runs at reltol 2e-5 with the default abstol (no fallback in the 33 operating points
  of each run at tt, slow_cold, fast_hot, the five crossings and three mismatch samples, nor in
  the 31 runs of the class-AB step's green CI run; 2e-5 and 5e-5 agree within 10 nV at tt), and the
  ladder script fails any log in which an operating point fell back. A run takes 94 s against 32 s with the class-A follower,
  most of it in dynamic gmin stepping from a singular first iteration.
- **With all five blocks extracted, code 13 fell back again at reltol 2e-5** (ladder bench at
  tt), and read ratio_13 0.6 % off. At 5e-5 no operating point fell back at tt, slow_cold,
  fast_hot or in 30 mismatch samples at tt, and every other ratio agreed with the 2e-5 run to
  the nine digits printed, so the deck runs at 5e-5.
- **The extracted bias block has no device names.** signoff renumbers the devices of a drawn
  block, so the supply and loopback benches could no longer read the VDDL header's current
  with the bias extracted, and the `supply_branches` deck's `let` lines on the bias devices
  stopped the run. Both records need names, so they run on the schematic at tt outside CI
  (`make branches`, from `estimates/gause.toml`): `supply_branches` for normal mode and a short
  `logic_supply` bench for loopback. The chip benches keep the total supply.
- **The bias wake-up bench held VDDL at 0.95 V.** ngspice reads a PULSE width of 0 as the
  whole period, so the bench's switching load on VDDL stayed at its 94 uA peak and RDY never
  rose. The width is 1 ps. In the same bench, braces inside `.control` are not substituted,
  so half of VDD is read into a vector and passed with `$&`.
- **The bias wake-up started from a charged VDDL.** Without the sequencer's leakage on VDDL
  the header's own leakage held VDDL at 1.12 V in power-down. A 160 MOhm load (7.6 nA, the
  synthesised sequencer's leakage at tt in reset) lets VDDL start near 0 V.
- **`.noise` does not run with KLU** ("Noise simulation is not (yet) supported with 'option
  KLU'"), so the noise deck uses Sparse. Its operating points converge at tt and slow_cold
  after dynamic gmin stepping.
- **Sparse 1.3 spent most of a transient factoring the matrix** (96 s of 130 s for 60 us of
  the start-up bench). KLU took the same run to 19 s, so every transient deck sets
  `.options klu`. The stability bench keeps the default solver for its `.ac`.
- **ngspice caps its internal step at the print step.** A 0.1 us step over 5 ms forced over
  50,000 points. The decks use 1 us (0.5 us where edges are timed, 0.1 us in the short
  clocked supply and power-down records). The amplitude deck uses 5 us: it reads plateau
  means only, and gives code 0 at 0.44267 % at tt as with 1 us.
- **Bracketed node names break ngspice's `write`.** The bench nets of the ATT pins are named
  att3 to att0, and only the top level keeps ATT[3:0].
- **Periodic PULSE sources stall the transient at a repeat.** The amplitude run stopped with
  "Timestep too small" exactly where ATT0's PULSE rose for the second time (795 us), and the
  charge run at its third rise. The same deck with ATT0 written as PWL ran through, while a
  smaller step, slower edges and looser vntol did not help. Every stimulus is now PWL,
  written by `benches/stimulus.tcl` into `benches/pins/`.
- **The slow_cold operating point failed with NaN.** Switches 1 to 3 of the ladder and the
  replica are stacks, and the node between two off devices is defined only by junction
  leakage, which is femtoamps when cold. `rshunt=1e12` in the sign-off configuration gives
  every node 1 TOhm to ground (0.2 pA at these levels), and the operating point converges.
- **Transient runs stopped once the sequencer flops clocked, and on coinciding edges.** Every
  loopback run stopped with "Timestep too small" 1 to 1.5 ns after a logic input's corner, as
  did the slow_cold amplitude, charge and settling runs and most mismatch samples where
  several ATT bits switch together. With `set ngdebug` a Newton iterate turns NaN just before
  each stall. The kit's PSP103 and r3_cmc models have no `$limit`, OSDI devices are not
  restored after a rejected step, and every retry at a smaller step starts from the NaN, so
  the node that ngspice names is stale. First-order gear, tighter tolerances, cshunt and
  trapezoidal integration each cured some cases and not others. The cure is to keep a step
  from jumping across a switching event. `benches/stimulus.tcl` now writes every 5 ns logic
  edge with a corner every 0.5 ns on the same ramp (1 ns since, below), and every transient
  deck runs second-order gear at reltol 1e-4 with KLU and without the old maxord, vntol and
  abstol overrides (rshunt stays). At tt the amplitude run gives the same figures as the old
  decks (code 0 at 0.44267 %) and all 30 mismatch samples run through, as do the loopback run,
  the chain with its wake-up, and the slow_cold amplitude run that used to stall at 920 us.
- **The wake-up from power-down stalled between stimulus corners.** After EN rises, the RDY
  comparator's sense node ramps slowly, the step grows to 13 to 20 ns, and the next step
  would span RDY's 2 ns edge into the sequencer's clear. A PWL source that drives only its
  own resistor (`Vwake`) places a time point every 1 ns for 2 us after EN rises, in the chain
  and start-up benches. It changes nothing in the circuit.
- **The loopback and chain schedules did not fit CI.** The kit notes (Transient recipe) put the
  whole chip at about 16 ms of simulator time per time point and 95 points per CLK edge, so a
  100 kHz CLK costs about 300 s per simulated millisecond; the loopback bench here ran at 250
  to 350 s per simulated millisecond over the three corners. The loopback bench now steps one code per TONE
  period, with each TEST_STEP pulse 2 us into the high half, so the sequencer's three-CLK
  latency ends before that period's plateau windows and the scripts judge a loopback period
  by the code over its plateaus. The chain's normal half holds CLK low (the clock gate keeps
  it from the flops in normal mode, and the supply bench carries its cost), and its loopback
  half keeps only the power-down case, since the loopback bench covers all 16 codes.
- **A first TEST_STEP 3.2 CLK periods after TEST_EN broke the pin rule.** The first cut of the
  new chain schedule placed it there. The sequencer still counted it, but the datasheet asks
  for 5 periods, so every bench now waits at least that long.
- **A 1 MHz clock over a 16-code record is far over the run-time budget.** The loopback half
  advanced about 15 us of simulated time per minute. The loopback bench and the chain's
  loopback half run CLK at 100 kHz with 25 us TEST_STEP pulses (over two CLK periods, as the
  pin rule asks), and the supply and power-down benches keep 1 MHz over their short records.
- **The settling figure grew from 1.72 us to 2.35 us with the recipe's reltol 1e-4.** The 1 %
  band of codes 10 to 15 is 24 to 3 uV, below the 20 uV that reltol 1e-4 allows on a 0.2 V
  node, so those codes read up to 1.1 us slower than at reltol 1e-5 (settling bench at tt,
  both settings run). The settling deck keeps reltol 1e-5, which gives 1.72 us at tt, set by code
  0, in 1.6 times the run time (610 s against 387 s); slow_cold gives 2.37 us (code 0) and
  fast_hot 2.02 us (code 15).
- **signoff sim runs a bench's mismatch samples too.** A tt run of the amplitude bench went on
  into its 30 samples, so working runs pass `--samples 0`.
- **The charge figure was read before the electrode settled.** With ATT stepping in the middle
  of a low half, the first period after a step read 30 to 114 nA, and after three periods codes
  0 and 1 still carried about 0.5 nA, so the old figures (1.07, 1.19 and 3.63 nA at tt,
  slow_cold and fast_hot) stood for settled values near 0.53, 0.59 and 3.15 nA. The double
  layer of E_low behind Rdivider crosses its mean 21 us after each TONE edge in the periodic
  steady state of every code, so ATT now steps there and the codes run down from 15, which
  leaves the electrode on the new code's trajectory.
- **At fast_hot the mean current itself steps with the code** (3.15 nA at code 0 against
  1.90 nA at code 1, from the open-switch leakage) and settles with the electrode's 71 to
  77 us, which no step instant removes. Codes 14 to 5 are held 1.5 periods, codes 4 and 3 two,
  codes 2 and 1 two and a half and code 0 three and a half, and every code reads within
  0.04 nA of its settled value at every corner.
- **CI ran over its 30-minute aim three times.** The first landing's CI took 53 minutes with
  the chain and loopback runs timed out. After the recipe, the one-code-per-period loopback,
  the shorter chain and the mean-crossing charge schedule, `signoff run` of the chip took
  2,969 s in the CI run of e957842, and the landed CI of 1d55a87 took 3,369 s in all. The sum
  of single-run times was about 16,200 core-seconds, so even a perfect packing on 8 cores is
  34 minutes, and runs sharing the cores are up to a fifth slower than alone (start-up at tt,
  104 s alone and 124 s beside six others). A probe configuration whose benches only sleep
  showed that signoff starts the runs in the order of the rows, so the supply runs at
  slow_cold and fast_hot, which only the project's clock row asks for, start last and set
  the tail. The 60 sample runs of the amplitude and charge benches are half the total, and
  signoff runs two benches that share a deck as two sets of runs.
  The third attempt, the two changes below, brought the runs to 14,722 core-seconds and the CI
  run to 2,302 s (a tree before the model, logic and flow benches and the faults were added,
  not kept as a commit of the history), still over the aim, so it stays listed with that
  figure. The
  amplitude and charge samples are 6,690 core-seconds of it, and the supply runs, whose 1 MHz
  CLK costs about 1 s per edge even behind the closed clock gate, 2,368.
  With the model, logic and flow benches and the faults added, two CI runs on a slower machine
  of this kind (start-up at tt 160 s alone against 104 s) took 3,863 and 4,042 s, and the CI
  run of 7ea1dd6 took 3,305 s, its chip runs summing to 19,696 core-seconds (211 of them the
  model, logic and flow benches) and its faults to 168 s; every figure came out the same in
  all three.
- **The T-switch ladder cost about 12 % in every transient.** It adds 46 MOS devices, 17 rhigh
  units and a MIM capacitor to the extracted ladder (440 devices against 376). The charge bench
  at tt took 189 s against 168 s for the first revision, the two trees side by side. The
  amplitude, charge and supply benches now run at trtol 20, each after a measured comparison
  (the decks give it), and the CI run of 8692064 summed to 17,477 core-seconds in 2,619 s,
  against 19,696 and 3,305 s for 7ea1dd6. The ladder bench grew from about 7 s to 32 s a run,
  because its operating points now include the bias block and the follower, whose input loads
  OUT and whose output holds the T-switches. The 30-minute aim stays listed.
- **The class-AB follower took the chip's runs from 17,477 to 24,691 core-seconds** (3,733 s,
  against the 20,000 core-seconds aim). That CI run and the two others of the class-AB step
  named in these notes were made on commits that were not kept in the history; the green one
  had the code of 6a63969. The follower has 42
  transistors against 15, and its loops are stiffer: the supply bench runs 15 % longer, the
  settling, loopback and chain benches 20 to 30 % and the charge bench 40 % at tt. Every
  operating point now goes through dynamic gmin stepping, which took the stability bench from
  37 to 146 s, and the ladder bench's 31 runs from about 1,000 to 3,300 core-seconds (its
  tolerance note above). That CI run is the first of three attempts on this figure.
- **Second attempt on the run time: the ladder bench as one DC sweep, reverted.** The code
  became a level on a CODE source that closed the steps through behavioural sources, and TONE
  stepped from VDD to 0 in four steps inside each code, so each point started from the one
  before and only four of 80 points needed gmin stepping. At tt, slow_cold, fast_hot and three
  mismatch samples every ratio and switch fraction agreed with the 33 operating points to six
  digits, at 21 s a run against 94 s. In the CI run of that change the ladder's 31 runs took 14 to
  69 s and the chip's runs summed to 21,856 core-seconds (3,549 s in all), but in mismatch
  sample 13 one point failed from its neighbour, failed gmin and source stepping too, and fell
  back to the transient operating point. The ladder script rejected the log, as it should, so
  `ladder_ratio_mismatch` gave no value and the chip did not sign off. The change was reverted;
  the best figure that signed off stayed 24,691 core-seconds. A sweep that
  restarts a failed point with a fresh operating point, or finer TONE steps, is the next thing
  to measure.
- **Third attempt on the run time: the supply record cut to one tone period at code 0.** The
  supply run is the longest single run, so its record now ends one tone period after code 0
  starts (342 us against 442 us), and the supply row averages over that period. At tt with all
  five blocks extracted, the old record read 1.5963 uA over its two periods (1.5922 uA over the
  first, 1.6001 uA over the second), and the new one reads 1.5922 uA, 0.26 % lower and far
  inside both supply rows. The two ran side by side on a loaded machine in 818 s and 1,087 s.
  In the CI run of d295e8c, with all five blocks extracted, the supply runs took 843, 728 and
  817 s at tt, slow_cold and fast_hot against 951, 905 and 1,042 s for the longer record with
  two blocks drawn. The chip's runs still summed to 28,692 core-seconds (4,009 s in all),
  because the three newly extracted blocks made the other transients 10 to 38 % slower. With
  three attempts recorded, `ci_time` stays listed with its best figures.
- **Corners every 1 ns cut the clocked records by a fifth.** Over 60 us of the supply bench
  at tt, corners every 0.5, 1 and 2.5 ns took 8,666, 5,815 and 4,272 points and 129, 105 and
  84 s, with the supply current at 3.3319, 3.3326 and 3.3342 uA and the VDDL current at
  0.1305, 0.1312 and 0.1328 uA. The first 0.4 ms of the loopback bench at slow_cold took
  7,645 points and 158 s with 0.5 ns and 5,878 points and 128 s with 1 ns, and ran through
  at slow_cold and fast_hot where it used to stall. The amplitude bench with 1 ns corners
  took 3,578 points against 4,176 at tt with code 0 at 0.40178 % both times, and ran through
  at slow_cold (0.37263 %, the old stall case) and in two mismatch samples. The stimulus uses
  1 ns. 2.5 ns was not taken, because it moved the VDDL current by 1.8 %.
- **Three records started later than they needed to.** The supply bench now holds code 15
  first, whose operating point is already near its periodic steady state, reads the clock row
  over its two periods, and steps to code 0 at the electrode's mean crossing (241.25 us) for
  the 200 us supply average, 0.442 ms in all against 0.521 ms. The supply current at tt reads
  3.3393 uA against 3.34 uA, and the clock row 0.0714 % against 0.068 %. The charge bench
  starts its falling codes one period earlier (2.991 ms, code 0 at 3.0285 nA at fast_hot and
  0.4384 nA at tt, as before). The amplitude bench gives code 0 one period (1.63 ms), which
  reads code 0 0.012 points lower than its second period did (0.4138 % against 0.4018 % at tt),
  and the start-up bench takes its settled level one period after the wake-up (0.23 ms, 3.81 us
  at slow_cold as before).
- **Rising codes after code 0 cost the charge figures their accuracy.** A schedule that went
  from code 15 to code 0, held it 3.5 periods and then rose through codes 1 to 14 at 1.5
  periods each would have saved 0.3 ms more. Code 0 still read its settled value (3.135 nA at
  fast_hot), but at slow_cold code 1 read 0.044 nA between neighbours at 0.60 and 0.61 nA, so
  the falling schedule stays.
- **An ATT edge moved DRV before the fall had settled.** With one tone period per code in the
  settling bench, the ATT step in the low half already moved DRV out of code 13's 7 uV band in
  the last sample before it, so the fall is read up to 1 % of its half ahead of the step.
- **The stability bench's operating points failed at slow_cold with the real ladder.** With
  Sparse or KLU the direct Newton operating point ran away on some cases (7 to 20 of 32 in a
  16-code sweep, and code 15 with TONE low when only codes 0 and 15 are run), left NaN in the
  kit's OSDI states, and no later case converged. Skipping the direct Newton step for a single
  gmin step (`noopiter gminsteps=1`) converges every case at every corner, and the margins at
  tt and fast_hot equal KLU's within 0.001 deg.
- **The ladder bench's slow_cold operating point failed with the extracted ladder.** Sparse's
  gmin and source stepping failed at every code, and one transient operating point ended in
  NaN. With KLU every code converges directly, and the extracted ladder reads within 0.03 % of
  the schematic.
- **The T-switch ladder brought back transient stalls.** Four runs stopped with "Timestep too
  small" a few nanoseconds after a stimulus corner: the loopback bench at ff, 1.08 V and 0 C
  (447.003 us, after a TEST_STEP fall) and at ff, 1.32 V, 0 C with resistors wcs (340.003 us),
  the chain's wake-up at slow_cold (264 ns after EN rose, inside the 1 ns breakpoints), and
  amplitude mismatch sample 18 at trtol 20 (the ATT edge at 1.22 ms, CI run of 1db5ef2). Before
  each stall rhigh units of the fine-code branches beside VCM reported internal voltages beyond
  their vmax, so a Newton iterate ran away as in the kit notes. 1 fF on every node
  (`cshunt=1e-15`) carried every case through, in as many time points per microsecond as
  before in the loopback run and fewer in the amplitude sample. Corners every 0.5 ns also
  carried the loopback and chain cases, at 28 % more points in the loopback, and trtol 20 or
  trapezoidal integration moved the loopback stall earlier. The loopback and chain decks set
  cshunt, and with it the loopback ratios at the three corners equal those without it within
  0.00003 points. cshunt was not the cure everywhere: in the amplitude bench it carried the
  30 samples through but stalled fast_hot at 820 us. The amplitude stimulus now has a corner
  every 0.5 ns, with which all 33 runs passed at trtol 20, each code within 0.0001 points of
  the default setting with 1 ns corners, which also passed all 33.
- **The follower's return ratio at INM reads -180 deg at DC at code 15.** With INM broken, the
  electrode or Rref current returns through the VCM pin's 500 Ohm, and the ladder's small lower
  arm passes the VCM movement to INP, so a positive path of about 500 Ohm over 200 kOhm stays
  closed through the amplifier and the return ratio at 1 Hz reads about 53 dB at -180 deg.
  The closed loop subtracts the two paths and is stable. The stability bench at tt with the
  VCM source at 1 mOhm (`--at rvcm=1m`, ladder and follower extracted) reads code 15 at -0.17,
  -0.30 and -0.15 deg at 1 Hz (E_low, E_high, loopback) and 72.6 to 78.7 dB, against -180 deg
  and 53 to 63 dB at 500 Ohm, and the margin at crossover moves by 0.19, 0.03 and 0.02 deg.
  Code 0 on the low plateau still reads -180 deg there, from the T-switch hold's own positive
  path (Ladder and chopper).
- **The follower alone read 5 deg less margin than the chip.** At fast_hot the follower_stability
  bench (gause_follower configuration, extracted) reads 56.16 deg and the chip's stability bench
  61.29 deg. The follower_ladder bench, which is the follower bench with the real chopper and
  ladder at code 0 (extracted) in place of its 22-unit string, reads 61.25 deg, so the source
  accounts for 5.09 of the 5.13 deg. The real OUT node carries the switch junctions, the held
  middle nodes and 80 fF of drawn wiring, where the string has only its own distributed
  capacitance, and capacitance from INP to a quiet node steadies INP behind R0. We take this
  to be the cause, though the run does not separate the parts. The block bench is therefore
  the pessimistic one of the two.
- **The model bench first stopped on a missing subcircuit.** Its block deck instantiates the
  bias block beside the chopper and ladder, and its transistor record the whole chip, but its
  `cell` list named only the four analog blocks of the signal path, so ngspice stopped on
  "unknown subckt ... gause_bias" and then on the missing gause_ctrl netlist. The bench now
  lists all six blocks.
- **A patched copy without `build/` had no logic netlist.** Run on a copy of the tree without
  its build folder, the R2_15 fault rebuilt with `make netlist layout` and the model bench
  stopped on "no file build/netlist/gause_ctrl.spice", since every chip bench instantiates
  the synthesised sequencer. Both analog faults now rebuild with `make netlist synth layout`.
- **A fault check run alone reruns the whole chip.** `signoff run signoff/gause.toml --only
  faults` had no spec results of its own run to compare with, so it started the whole spec
  group again in a clean copy on 2 cores; it was stopped after five minutes. The faults are
  checked inside the whole run, which CI makes, and each patched copy then runs only its
  row (the amplitude row at three corners, the phase-margin row, the logic bench).

## Supply breakdown

With the class-A follower the 3.34 uA of the supply row split as below at tt. Each branch is the DC terminal current of
its PMOS on VDD, or on VDDL behind the header, averaged over the supply bench's 200 us window
(code 0, E_low, 10 kHz tone, CLK at 1 MHz in normal mode). The figures come from the
`supply_branches` bench, which runs the supply bench's stimulus and fixture, at tt on the
schematic (`--schematic`, because the extracted follower's devices carry no names). The sequencer
is what the header delivers to VDDL less the RDY sense leg and the ladder's hold inverters.

| branch | devices | uA | share |
|---|---|---|---|
| Follower output stage | MSOURCE, the class-A source that MDRIVER sinks | 2.07744 | 62.2 % |
| Follower first stage | MTAIL | 0.61698 | 18.5 % |
| IBP leg, the follower's bias | MDIODE in gause_bias, fed by MLEG | 0.40915 | 12.3 % |
| RDY comparator sense leg, through the header | MSENSE | 0.10398 | 3.1 % |
| RDY comparator reference leg | MSENSE_REF | 0.10249 | 3.1 % |
| Sequencer on VDDL | gause_ctrl | 0.02824 | 0.85 % |
| Chopper level shifters and drivers | MP1 to MP12 | 0.00087 | 0.03 % |
| Ladder hold inverters on VDDL | MI8P to MI15P | 0.00021 | 0.01 % |
| RDY gates, EN inverters, pull-up and the header's own leakage | | 0.00027 | 0.01 % |
| Refmux TEST_EN inverter | MP_INV | 0.00002 | < 0.01 % |
| Wells of the follower input pair, chopper switches and refmux gates | | < 0.00001 | < 0.01 % |
| Left over | | -0.00020 | -0.01 % |
| Total, the current of Vdd | | 3.33945 | 100 % |

The follower has no bias leg of its own, and the chopper's balance branch draws nothing from
VDD, since its rhigh units run from VREFP and VREFN to VCM over VSS. The -0.2 nA left over comes
from the switching edges, over which the PSP operating-point currents do not integrate exactly to
the terminal charge. The VDDL decoupling takes under 1 pA, with VDDL 17 uV higher at the end of
the window than at its start.

The follower and its IBP leg draw 93 % of the supply, and the output stage alone 62 %, because
MSOURCE mirrors IBP five times (20u/4u against the 4u/4u diode) and MTAIL 1.5 times. The RDY
comparator takes 6 %. Its sense leg is 79 % of the 0.132 uA that the header delivers, so the
sequencer itself draws only 28 nA at 1 MHz.

With the class-AB follower the same bench at tt on the schematic (`signoff sim
signoff/gause.toml supply_branches --corner tt --schematic --samples 0`) reads 1.59575 uA of
branches against 1.59559 uA through Vdd:

| branch | devices | uA, class A | uA, class AB | share, class AB |
|---|---|---|---|---|
| Follower output stage | MSOURCE (class A); MPU, the pull-up (class AB) | 2.07744 | 0.61477 | 38.5 % |
| Follower first stage | MTAIL (class A); MTAIL_SRC (class AB) | 0.61698 | 0.19608 | 12.3 % |
| Follower fold source into PG | MTOP_SRC | | 0.14700 | 9.2 % |
| Follower class-AB control | the N and P replica loops and the VBC replica | | 0.19697 | 12.3 % |
| IBP leg, the follower's bias | MDIODE in gause_bias, fed by MLEG | 0.40915 | 0.20483 | 12.8 % |
| RDY comparator sense leg, through the header | MSENSE | 0.10398 | 0.10398 | 6.5 % |
| RDY comparator reference leg | MSENSE_REF | 0.10249 | 0.10249 | 6.4 % |
| Sequencer on VDDL | gause_ctrl | 0.02824 | 0.02829 | 1.8 % |
| Everything else (chopper, hold inverters, gates, header, refmux, wells) | | 0.00137 | 0.00135 | 0.08 % |
| Left over | | -0.00020 | -0.00016 | -0.01 % |
| Total, the current of Vdd | | 3.33945 | 1.59559 | 100 % |

Since the supply record was cut to one tone period at code 0, `make branches` averages over
that period. There (tt, schematic, commit 1f0ece6) the branches sum to 1.59364 uA against
1.59336 uA through Vdd, the pull-up reads 0.61146 uA and the sequencer 29.4 nA, and every other
branch is within 0.1 nA of the table.

The output stage fell from 2.08 to 0.61 uA: the pull-up now carries only the quiescent current
and the load's share of each edge, and the pull-down sinks the other half. The IBP leg halved
with the bias unit (0.05 uA a finger). The follower with its IBP leg now draws 85 % of the
supply, and the RDY comparator 13 %, which is next in line.

With the class-A follower, the same bench without `--schematic`, with the follower and the ladder extracted (the ladder as
drawn before its T-switches), reads 3.33927 uA against 3.33945 uA. Its bias, chopper and refmux
branches agree with the schematic run within 0.02 nA and the sequencer within 0.02 nA, and the
follower, which is left over there, reads 2.69422 uA against 2.69443 uA. The schematic run took
760 s and the extracted one 952 s for 441.25 us of record, the two side by side on a shared
machine.
