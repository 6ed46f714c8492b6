Design review
=============

The plan was reviewed before any schematic was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it by hand. A second
reading of the plan later added two cases on the sequencer (C1 and C2). Each row keeps
the failing case, how bad it was, what changed, and the run or test that covers it now.
Status is as of the runs named in the README (schematic, commit 4da326f and its CI run).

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
       0 Ohm. Amplitude half met: code 15 reads 299.11 uV with 500 Ohm and 299.24 uV with 0 Ohm,
       0.044 % apart (``vcm_source`` bench at tt). Loopback half not met: ATEST over DRV at
       code 15 reads 0.49658 with 500 Ohm and 0.49762 with 0 Ohm, 0.209 % apart
       (``vcm_loopback`` bench at tt). The tester's 10 MOhm load returns to ground, not to
       VCM, so 0.5 % of the VCM pin's 62 uV ripple (the ladder current through 500 Ohm)
       reaches ATEST, 0.31 uV of its 150 uV swing. Open, listed in signoff/pending; a
       resistor from an antiphase chopper output to VCM that cancels the ladder current is
       the fix under study. The foot resistance after layout is not built yet.
   * - R2
     - With R2 = 100 Ron every closed branch grows by 1 %, and at fast_hot with res bcs the
       switch term alone nearly fills the amplitude budget.
     - serious
     - Each switch is scaled with its branch so Ron/R2 is one fraction, and a replica
       switch of that fraction sits in series with R0, so the term cancels in the ratio.
       The declared ratios include switches and chopper.
     - ``ladder`` bench: an operating point per code prints each ratio against its declared
       value and the largest Ron/R2. Met at tt: every code within 0.0067 % of its declared
       ratio, and the largest Ron/R2 is 0.372 % (``ladder_switch_fraction`` row). The corner
       runs of the ladder bench and the crossings are not run yet.
   * - R3
     - One rhigh width cannot give both 0.3 % ratio sigma and a short code-0 time constant,
       and mixed unit geometries shift the ratios in mismatch runs.
     - fatal
     - One unit geometry for R0 and every R2, graded by parallel strings; switches at the
       OUT end so an open branch adds one drain to OUT.
     - 30-sample rows amplitude_error_mismatch and electrode_current_mismatch; a
       30-sample run of the ``ladder`` bench. The one-geometry ladder is built (244 units of
       1 x 40 um). ``make mismatch`` runs the ladder bench over 30 fixed-seed samples and
       prints each code's 3-sigma ratio error: at most 0.72 % (code 11), and the worst
       sample's worst code is 0.73 % (``ladder_ratio_mismatch`` row, met against 1 %). The
       30-sample rows met at tt: amplitude error 0.44 to 0.71 % and mean electrode
       current 0.42 to 5.71 nA over the 30 samples (``amplitude`` and ``charge`` benches).
   * - R4
     - The follower had no inverting input port, so a bench could not open its loop.
     - serious
     - gause_follower has INM. The top level ties DRV to INM, and the stability bench
       wires the leaves itself and breaks that tie with an LC break.
     - ``stability`` bench, both modes. Met: 70.4 deg at tt, 76.6 deg at slow_cold and
       64.1 deg at fast_hot, worst of both modes (``stability`` bench). The bench still
       stands an ideal 1.2 MOhm and 0.3 pF in for the chopper and ladder and loads only
       E_low (listed in signoff/pending).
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
       over DRV at code 15 reads 0.168 at 10 kHz (``vcm_loopback`` bench at tt, third
       record); the 0.33 of the case is its DC value, and at 10 kHz the electrode's 1.5 nF
       still carries current at the plateau.
   * - R7
     - A running 1 MHz clock over a 16-code record put each run at 10 to 20 minutes and
       the mismatch rows far over the CI budget.
     - serious
     - Amplitude, charge and settling benches hold CLK low. Normal mode is combinational
       from ATT, so the clock's effect is left to the chain, supply and loopback benches.
     - Run times recorded in the README, with the wall time of one 16-code run (amplitude at
       tt, 76 s) and of the whole CI run. The chain's normal half holds CLK low, and the
       loopback bench and the chain's loopback half run it at 100 kHz.
   * - R8
     - Nine flops on a free-running 1 MHz clock draw more than the logic's budget line.
     - minor
     - The kit clock-gate cell stops CLK to the sequencer while TEST_EN is low.
     - ``supply`` bench prints the logic's VDDL current in normal mode and loopback.
       Met: 0.130 uA into VDDL in normal mode with CLK at 1 MHz (``supply`` bench at tt) and
       0.137 uA in loopback with CLK at 100 kHz (``loopback`` bench at tt).
   * - R9
     - A TEST_STEP pulse just before TEST_EN rises is lost, and every later code is off by
       one.
     - minor
     - Pin rule: TEST_STEP low for 3 CLK periods after TEST_EN rises.
     - Logic bench, not built yet (listed in signoff/pending).
   * - C1
     - In loopback at code 6, TEST_EN falls with EN and RST_N high. The clock gate closes
       at once, so a TEST_EN synchroniser never sees the low and the counter resumes at
       code 6 when TEST_EN rises again.
     - serious
     - TEST_EN is part of the sequencer's asynchronous clear, released through the reset
       synchroniser, so every entry into loopback starts at code 0.
     - Transistor-level run of the synthesised logic (leave at code 6, re-enter, code 0).
       The logic bench case is not built yet (listed). Fixed in the RTL. A transistor-level run of the synthesised sequencer at tt, outside CI and not committed, restarted at code 0 on re-entry.
   * - C2
     - TEST_STEP high when EN, RST_N or TEST_EN rises is taken as a rising edge after reset
       release and starts the sweep at code 1. A pulse sent while reset is still held is
       lost, and RDY is not a pin.
     - minor
     - The synchroniser and edge flops leave reset high, so a level held through the
       release never counts. Pin rule: TEST_STEP stays low until 100 us after EN rises and
       5 CLK periods after RST_N or TEST_EN rises.
     - Transistor-level run of the synthesised logic with TEST_STEP held high through the
       release. Both limits of the pin rule in the logic and chain benches are not built
       yet (listed). Fixed in the RTL. The same transistor-level run held code 0 with TEST_STEP high through the release of TEST_EN and of RST_N, and advanced on the next pulse.
