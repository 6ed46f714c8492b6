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
- **Open-switch leakage at fast_hot.** With OUT at 0.125 V the open step switches leak enough
  to pull code 0 down by 0.67 % against tt (codes 1 to 3 by 0.36 to 0.16 %). Shorter L leaks
  least in this kit, so L stays at 0.13 um, and a smaller R0 does not help because the switch
  widths scale with it. This stays in the amplitude budget and is watched at fast_hot.
- **Unit count against simulation time.** A 374-unit ladder held the target law within
  0.5 %. The 244-unit ladder runs faster and departs from the law by up to 1.04 % (codes 6
  and 10). Only the declared ratios are binding, and they come from the simulated ladder.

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

- **Sparse 1.3 spent most of a transient factoring the matrix** (96 s of 130 s for 60 us of
  the start-up bench). KLU took the same run to 19 s, so every transient deck sets
  `.options klu`. The stability bench keeps the default solver for its `.ac`.
- **ngspice caps its internal step at the print step.** A 0.1 us step over 5 ms forced over
  50,000 points. The decks use 1 us (0.5 us where edges are timed).
- **Bracketed node names break ngspice's `write`.** The bench nets of the ATT pins are named
  att3 to att0, and only the top level keeps ATT[3:0].
- **Periodic PULSE sources stall the transient at a repeat.** The amplitude run stopped with
  "Timestep too small" exactly where ATT0's PULSE rose for the second time (795 us), and the
  charge run at its third rise. The same deck with ATT0 written as PWL ran through, while a
  smaller step, slower edges and looser vntol did not help. Every repeated stimulus is now
  PWL: ATT, EN, TEST_EN and TEST_STEP in the decks, TONE and CLK from `benches/stimulus.tcl`.
- **Gear at second order collapses the step inside logic edges.** With the clock gate open,
  runs stopped a nanosecond into a CLK or TEST_EN edge. First-order gear (`maxord=1`) carried
  the short test through, but it made a start-up run several times slower. The loopback and
  chain decks use it, and the normal-mode decks, whose stalls came from the periodic PULSE
  sources below, stay at second order. It does not cure the loopback case below.
- **The slow_cold operating point failed with NaN.** Switches 1 to 3 of the ladder and the
  replica are stacks, and the node between two off devices is defined only by junction
  leakage, which is femtoamps when cold. `rshunt=1e12` in the sign-off configuration gives
  every node 1 TOhm to ground (0.2 pA at these levels), and the operating point converges.
- **Transient runs stop once the sequencer flops clock (open).** With TEST_EN high, every
  loopback run so far stopped with "Timestep too small" 10 to 40 us after the clock gate
  opened, in the middle of a CLK edge, at first and second order, with and without KLU, with
  rshunt, cshunt, gmin, itl4, trtol and a PWL or binary-exact clock. The synthesised
  sequencer alone on an ideal VDDL fails the same way, while the clock gate with nine flops
  and fixed data runs through. The node ngspice names (a reference pin or CLK) varies from
  run to run. A CLK written as PWL with a corner every 0.25 ns along each edge ran 108 us of
  loopback on the sequencer alone, which points at steps that straddle a switching event,
  but it simulated about 8 s per us. At 100 kHz with first-order gear the loopback and chain
  runs of the CI run did not stall, but none had finished after signoff's 30 minutes. Until
  this is settled, the loopback and chain rows are not measured.
- **A 1 MHz clock over a 16-code record is far over the run-time budget.** The loopback half
  advanced about 15 us of simulated time per minute. The loopback and chain benches run CLK
  at 100 kHz with 25 us TEST_STEP pulses (over two CLK periods, as the pin rule asks), and
  the supply and power-down benches keep 1 MHz over their short records.
- **signoff sim runs a bench's mismatch samples too.** A tt run of the amplitude bench went on
  into its 30 samples, so working runs pass `--samples 0`.
- **Edges that coincide stall the transient (open).** In the one-period amplitude schedule ATT
  changes on the TONE rising edge. In the CI run of 4f3086c the amplitude run at slow_cold
  and 18 of its 30 samples stopped 1 to 2 ns into such an edge, most often where three or four
  ATT bits change together (520 us, 920 us). The charge run at slow_cold and 16 of its 30
  samples, and the settling run at slow_cold, stopped where three or four ATT bits change
  together in a low half, away from TONE. The tt and fast_hot runs went through. The next
  step is to stagger the ATT bits' edges and to keep them off the TONE edges (for example in
  the middle of the high half, before its plateau window).
