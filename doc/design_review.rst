Design review
=============

The plan was reviewed before any schematic was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it by hand. A second
reading of the plan later added two cases on the sequencer (C1 and C2), and a review of the
first landing, which ran copies of the tree bench by bench, added F1 to F5. A review of the
first revision and of the revision B plan added G1 to G4 and B1 to B5. Each row keeps the
failing case, how bad it was, what changed, and the run or test that covers it now.
Status is as of the runs named in the README (CI run of d295e8c unless a row names another),
with all five analog blocks drawn and extracted (capacitance only) and the logic as
sg13g2_stdcell transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - The ladder current (62 nA at tt, 92 nA at fast_hot) flows through the bench's
       500 Ohm VCM source, so the foot moves by about 31 uV and code 15 reads 21 % high
       against ground.
     - fatal
     - Every amplitude is taken against the VCM pin. The ladder foot leaves on its own
       wire (2 Ohm estimate in the wire include) to the pin.
     - Amplitude and loopback benches at code 15 with the VCM source at 500 Ohm and
       0 Ohm. Both met at tt (``vcm_source`` and ``vcm_loopback`` benches, schematic): code 15
       reads 299.00 uV with either source (0.0004 % apart), and ATEST over DRV reads 0.49762
       with either (0.0014 % apart). The loopback half first missed (0.209 %), because the
       tester's 10 MOhm load returns to ground and passed 0.5 % of the VCM pin's 62 uV ripple
       to ATEST. The chopper now drives a balance branch (TOPB in antiphase, 21 rhigh units to
       VCM) that cancels the ladder's code-15 current at the pin. The drawn foot wire is
       0.018 Ohm (TopMetal1, one square, printed by ``make layout``).
   * - R2
     - With R2 = 100 Ron every closed branch grows by 1 %, and at fast_hot with res bcs the
       switch term alone nearly fills the amplitude budget.
     - serious
     - Each switch is scaled with its branch so Ron/R2 is one fraction, and a replica
       switch of that fraction sits in series with R0, so the term cancels in the ratio.
       The declared ratios include switches and chopper.
     - ``ladder`` bench: an operating point per code prints each ratio against its declared
       value and the largest Ron/R2. At tt every code is within 0.0070 % of its declared ratio
       and the largest Ron/R2 is 0.388 % (``ladder_switch_fraction`` row, met). With the
       T-switches of B2, the class-AB follower and all five blocks extracted, the worst ratio
       error over tt, slow_cold, fast_hot and the five crossings is 0.161 % (code 0 at
       fast_hot), and each code's error
       spreads by at most 0.18 points over the eight runs, so the 0.2 % test is met (it was
       0.39 points at code 1 before the T-switches, from open-switch leakage, and 0.14 points
       with the class-A follower). The drawn ladder alone (``ladder_ratios``,
       gause_ladder configuration) reads 0.014, 0.059 and 0.097 % at the three corners.
   * - R3
     - One rhigh width cannot give both 0.3 % ratio sigma and a short code-0 time constant,
       and mixed unit geometries shift the ratios in mismatch runs.
     - fatal
     - One unit geometry for R0 and every R2, graded by parallel strings; switches at the
       OUT end so an open branch adds one drain to OUT.
     - 30-sample rows amplitude_error_mismatch and electrode_current_mismatch; a
       30-sample run of the ``ladder`` bench. The one-geometry ladder is built (244 units of
       1 x 40 um). ``make mismatch`` runs the ladder bench over 30 fixed-seed samples and
       prints each code's 3-sigma ratio error (first revision: at most 0.72 %, code 11; not
       rerun). The worst sample's worst code is 0.56 % (``ladder_ratio_mismatch`` row, met
       against 1 %). The 30-sample rows met at tt: amplitude error 0.37 to 0.71 % and mean
       electrode current 1.15 to 12.04 nA over the 30 samples (``amplitude`` and ``charge``
       benches, class-AB follower).
   * - R4
     - The follower had no inverting input port, so a bench could not open its loop.
     - serious
     - gause_follower has INM. The top level ties DRV to INM, and the stability bench
       wires the leaves itself and breaks that tie with an LC break.
     - ``stability`` bench, both modes. Met with the real chopper and ladder at codes 0 and
       15, both electrodes, loopback and both output levels: 74.6 deg at tt, 82.8 deg at
       slow_cold and 64.7 deg at fast_hot with the class-AB follower drawn. The drawn follower
       alone (``follower_stability``, gause_follower configuration, 1 pF at DRV, idle and at
       2 uA source and sink) gives 73.0, 80.2 and 64.7 deg (G4).
   * - R5
     - After a power-down in loopback the counter wakes with a random code and TEST_EN is
       already synchronised high, so it is never cleared.
     - serious
     - Every flop is held in asynchronous reset while RDY or RST_N is low and leaves it
       through a two-flop reset synchroniser.
     - ``chain`` bench (EN low for 100 us at code 6, code 0 after wake-up, code 1 after one
       step). Met at tt, slow_cold and fast_hot: code 6 before the power-down, codes 0 and
       1 after it, ratio errors 0.43 to 0.53 % (``chain`` bench).
   * - R6
     - The chain bench entered loopback with E_low still on ELEC, which shunts Rref and
       gives a ratio near 0.33.
     - serious
     - The loopback half of the chain is a second transient with the electrode removed.
       The datasheet states that loopback holds only with nothing on ELEC.
     - ``chain`` bench; one recorded loopback run with E_low attached. Met: the chain's
       loopback half runs with the electrode removed (see R5). With E_low attached, ATEST
       over DRV at code 15 reads 0.170 at 10 kHz (``vcm_loopback`` bench at tt, third
       record, with the balance branch); the 0.33 of the case is its DC value, and at 10 kHz
       the electrode's 1.5 nF still carries current at the plateau.
   * - R7
     - A running 1 MHz clock over a 16-code record put each run at 10 to 20 minutes and
       the mismatch rows far over the CI budget.
     - serious
     - Amplitude, charge and settling benches hold CLK low. Normal mode is combinational
       from ATT, so the clock's effect is left to the chain, supply and loopback benches.
     - Run times recorded in the README, with the wall time of one 16-code run (amplitude at
       tt, 85 s with three to seven runs sharing the cores) and of the whole CI run. The chain's normal half holds CLK low, and the
       loopback bench and the chain's loopback half run it at 100 kHz.
   * - R8
     - Nine flops on a free-running 1 MHz clock draw more than the logic's budget line.
     - minor
     - The kit clock-gate cell stops CLK to the sequencer while TEST_EN is low.
     - ``make branches`` prints the logic's VDDL current in normal mode (``supply_branches``
       bench) and loopback (``logic_supply`` bench), at tt on the schematic outside CI,
       because the drawn bias block's extracted devices carry no names and the header's
       current can no longer be read in the chip benches. Met: 0.134 uA into VDDL in normal
       mode with CLK at 1 MHz and 0.140 uA in loopback with CLK at 100 kHz (``make
       branches`` on commit 1f0ece6).
   * - R9
     - A TEST_STEP pulse just before TEST_EN rises is lost, and every later code is off by
       one.
     - minor
     - Pin rule: TEST_STEP low for 3 CLK periods after TEST_EN rises.
     - ``logic`` bench: TEST_STEP swept from -2 to +4 CLK periods around TEST_EN rising in
       quarter periods. A rise up to 2.5 periods after TEST_EN is lost and one from 2.75
       periods on is counted, inside the 5 periods of the pin rule. Met (0 failures).
   * - C1
     - In loopback at code 6, TEST_EN falls with EN and RST_N high. The clock gate closes
       at once, so a TEST_EN synchroniser never sees the low and the counter resumes at
       code 6 when TEST_EN rises again.
     - serious
     - TEST_EN is part of the sequencer's asynchronous clear, released through the reset
       synchroniser, so every entry into loopback starts at code 0.
     - Transistor-level run of the synthesised logic (leave at code 6, re-enter, code 0).
       Fixed in the RTL. The ``logic`` bench leaves loopback at code 6, runs normal mode at
       ATT 11 and re-enters at code 0 (met). A transistor-level run of the synthesised
       sequencer at tt, outside CI and not committed, also restarted at code 0 on re-entry.
   * - C2
     - TEST_STEP high when EN, RST_N or TEST_EN rises is taken as a rising edge after reset
       release and starts the sweep at code 1. A pulse sent while reset is still held is
       lost, and RDY is not a pin.
     - minor
     - The synchroniser and edge flops leave reset high, so a level held through the
       release never counts. Pin rule: TEST_STEP stays low until 100 us after EN rises and
       5 CLK periods after RST_N or TEST_EN rises.
     - Fixed in the RTL. The ``logic`` bench holds TEST_STEP high through the release of
       RST_N, RDY and TEST_EN, and places the first rise exactly 5 periods after each
       release and the pulse levels at 2 periods at both CLK phases (met). A transistor-level
       run of the synthesised logic, outside CI, held code 0 with TEST_STEP high through the
       release of TEST_EN and of RST_N, and advanced on the next pulse.
   * - F1
     - The decks' tight tolerances cost the time, and the transient stalls were a Newton
       iterate turning NaN in the kit's PSP103 and r3_cmc models.
     - serious
     - The kit-notes transient recipe in every transient deck (second-order gear, reltol 1e-4,
       KLU, rshunt kept, wake-up breakpoints), with every stimulus edge given a corner every
       1 ns in place of the recipe's 0.5 ns, which gave equal figures in a fifth less time
       on the clocked records. The settling deck keeps reltol 1e-5, a measured need.
     - Every bench gives its figure at every corner and in the 30 samples, the chain's
       wake-up included (CI run named in the README). reltol 1e-5 moves the code-15 amplitude
       error from 0.072376 to 0.072394 % at tt (``vcm_source`` bench), far under a tenth of
       its margin. Two operating-point benches needed their own setting: the ladder bench
       runs KLU and the stability bench starts each operating point at one gmin step (design
       notes).
   * - F2
     - The loopback and chain schedules could not fit CI.
     - serious
     - Loopback steps one code per tone period. The chain's normal half holds CLK low and
       its loopback half keeps only the power-down case. The charge bench steps ATT at the
       electrode's mean crossing, 21 us after a TONE edge, and the settling bench holds one
       tone period per code.
     - Run times in the README and the CI wall time there. After the last recut a
       clean-clone CI run took 38 minutes against the 30-minute aim (56 before it), so the
       aim stays listed after three attempts (design notes). The CI run of 7ea1dd6, with
       the model, logic, flow and faults added, took 55 minutes, that of 8692064, with the
       T-switch ladder and trtol 20 in three benches, 44 minutes, that of the class-AB follower
       (a commit not kept in the history) 62 minutes, and that of d295e8c, with all five
       blocks drawn, 67 minutes.
   * - F3
     - The stability bench stood an ideal resistor in for the ladder and loaded only E_low.
     - serious
     - The bench wires the real chopper and ladder at codes 0 and 15, the refmux, the pad and
       both electrode models, and loopback with the tester load.
     - ``stability`` bench, worst of both modes, both electrodes and both output levels:
       74.6, 82.8 and 64.7 deg at tt, slow_cold and fast_hot with the class-AB follower.
       Met.
   * - F4
     - Once the chain's normal half held CLK low, nothing showed a running clock's effect on
       the plateau in normal mode.
     - minor
     - The supply bench adds two tone periods at code 15 with CLK at 1 MHz and prints the
       amplitude error there.
     - ``clock_amplitude_code15`` row of the project, under 2 % at every corner (figures in
       the README). Met.
   * - F5
     - The drawn blocks need analog configurations with their own locked limits.
     - minor
     - ``signoff/gause_ladder.toml`` and ``signoff/gause_follower.toml`` include unchanged
       copies of the locked files.
     - ``signoff run`` on each configuration: lock, DRC, LVS, extraction and the block's row
       pass at every corner.
   * - G1
     - ``make demo``, ``make codes`` and ``make mismatch`` stopped on a fresh clone, because
       they did not build the layout that every chip bench simulates extracted, and the demo's
       plot needed gnuplot, which only ``.ci/run`` installed.
     - serious
     - Every target that runs a bench depends on ``layout``. ``scripts/packages.sh`` installs
       the Debian packages, and ``make demo``, ``make test`` and ``.ci/run`` all call it.
     - ``make demo`` on a fresh clone with an empty HOME (commit d295e8c, exit 0), and
       ``.ci/run``, which runs ``make check``, on another (commit d295e8c), both recorded in
       the README. Met.
   * - G2
     - The crossings left out fast and hot at the low supply, and ran before the core was drawn.
     - serious
     - ``crossings/gause.toml`` gains ``ff_hot_low_vdd`` (ff, 1.08 V, 70 C, bcs), and ``make
       crossings`` runs the chip's configuration, so the drawn blocks are extracted.
     - ``doc/crossings.md`` (``make -j5 crossings`` on commit 6218c4a, all five blocks drawn
       and extracted): every specification row and every drawn block's own row holds at every
       crossing, the amplitude error at most 0.731 % (ff_hot_low_vdd) and the chip's phase
       margin at least 63.73 deg (ss_res_bcs). The tt-only switch-fraction row stays listed.
       Met.
   * - G3
     - At code 15 the stability bench reads -180 deg at DC, from a positive path through the
       VCM pin's 500 Ohm.
     - minor
     - Explained in the design notes from a run with the VCM source near 0.
     - ``stability`` bench at tt with ``--at rvcm=1m``: at code 15 the phase at 1 Hz returns
       to -0.15 to -0.30 deg and the margin at crossover moves by 0.19 deg at most (design
       notes). Code 0 on the low plateau still reads -180 deg, from the T-switch hold (B2).
   * - G4
     - The drawn follower alone read 56.2 deg at fast_hot and the chip's stability bench
       61.5 deg, with no run to say which source is closer to the chip.
     - minor
     - The ``follower_ladder`` bench runs the follower bench with the real chopper and ladder
       as its source. Revision B aims at 60 deg on both benches.
     - ``follower_ladder`` against ``follower_stability`` at fast_hot: 61.25 deg with the real
       source, 56.16 deg with the string, 61.29 deg in the chip, so the source accounts for the
       difference (design notes; class-A follower). With the class-AB follower and all five
       blocks drawn both benches hold 60 deg: ``follower_stability`` 73.0, 80.2 and 64.7 deg at
       tt, slow_cold and fast_hot and at least 64.69 deg at the crossings, the chip's
       ``stability`` 74.5, 82.7 and 64.6 deg and at least 63.73 deg at the crossings (``make
       crossings`` on 6218c4a). Met.
   * - B1
     - A class-AB pull-down hung on today's first stage pulls the mirror out of saturation at
       70 C and collapses the first stage's gain.
     - serious
     - The output gates get a class-AB control with its own current branch.
     - The ``follower_op`` bench (crossings/gause_follower.toml, schematic) prints each
       device's Vds - Vdsat at fast_hot and at ff, 1.08 V, 70 C, idle and at 2 uA source and
       sink (design notes, Operating points). The first stage now folds into PG through MCAS,
       and FOLD sits at the mirror diode's level. Every first-stage and control device is
       saturated except the NMOS self-cascode top under NG, 85 to 100 mV into triode at 70 C,
       and MTOP_CAS, 11 mV short while sinking. The loop gain at fast_hot is 55.4 dB (drawn
       follower alone, 69.5 dB at tt), and the amplitude row holds at every corner and
       crossing (at most 0.731 %, ff_hot_low_vdd). Partly met: two devices listed under ``follower_saturation`` in the pending list.
   * - B2
     - The open step switches conduct in subthreshold toward VCM and pull code 0 down by
       0.67 % at fast_hot. A compensating junction cannot cancel a conductance.
     - serious
     - Steps 8 to 15 are T-switches whose middle node is held at DRV, through a 1 MOhm and
       0.5 pF filter, while the step is open.
     - The ``ladder`` bench prints each open branch's current at code 0 (at fast_hot 1.08 nA
       into OUT before, code 0 at -0.668 %; -0.121 % after, -0.161 % with the class-AB
       follower, whose 1.3 mV offset at fast_hot the hold passes on to the outer devices). The
       amplitude row reads 0.373, 0.361 and 0.750 % at the three corners and at most 0.731 % at
       the crossings, against the 0.8 % target. Met. Holding the middle nodes straight at DRV cost 4.7 deg of margin at
       fast_hot, which the filter recovered (61.3 deg, design notes).
   * - B3
     - A power-down clamp from DRV to VSS would drive 1.0 uA from VCM through E_low for the
       whole power-down.
     - serious
     - DRV stays high-impedance in power-down, as today.
     - The powerdown bench prints the VCM pin's current with EN low and E_low on ELEC, as the
       project's own row ``powerdown_vcm_current`` (at most 40 nA) at tt, slow_cold and
       fast_hot: 0.71, 0.20 and 11.47 nA. In power-down PG sits at VDD, NG at VSS, and no
       device runs from DRV to a rail. Met.
   * - B4
     - The class-AB budget left out the load current that the pull-up draws from VDD.
     - moderate
     - The output stage's line is 0.85 uA as the supply bench loads it.
     - The supply breakdown by branch at tt (``supply_branches`` bench, schematic, design
       notes): before the class-AB step the output stage drew 2.08 uA of 3.34 uA. After it the
       pull-up draws 0.61 uA, the first stage 0.20 uA, the fold source 0.15 uA, the class-AB
       control branches 0.20 uA and the IBP leg 0.20 uA, of 1.60 uA. Met.
   * - B5
     - The chopper's locked row accepted a balance branch in phase with TOP.
     - low
     - The locked row judges TOP against the reference that TONE selects and TOPB against the
       other one.
     - ``tests/chopper_levels.test``: a generated record with TOPB in phase with TOP reads
       100.007 % and fails the 0.2 % row, beside a known square wave, swapped edges, a first
       edge that falls and garbled or short records (``make test``). On a copy of the
       chopper's schematic netlist with the two balance pairs exchanged, the chopper_levels
       bench read TOPB at 99.95 % at tt and missed the row (one run, outside git). Met: the
       drawn chopper signs off on its own row.
