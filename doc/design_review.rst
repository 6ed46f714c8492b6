Design review
=============

The plan was reviewed before any schematic was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it by hand. A second
reading of the plan later added two cases on the sequencer (C1 and C2). Each row keeps
the failing case, how bad it was, what changed, and the run or test that covers it now.
Status is as of the last recorded run named in the README.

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
       0 Ohm. Amplitude half met: code 15 reads 299.11 uV with 500 Ohm and 299.24 uV with 0 Ohm, 0.044 % apart (``vcm_source`` bench at tt, schematic, recorded outside CI). The loopback half is not measured, because loopback runs stall (see R5). The foot resistance after layout is not built yet.
   * - R2
     - With R2 = 100 Ron every closed branch grows by 1 %, and at fast_hot with res bcs the
       switch term alone nearly fills the amplitude budget.
     - serious
     - Each switch is scaled with its branch so Ron/R2 is one fraction, and a replica
       switch of that fraction sits in series with R0, so the term cancels in the ratio.
       The declared ratios include switches and chopper.
     - ``ladder`` bench (operating point per code, largest Ron/R2). Met at tt: the largest Ron/R2 is 0.372 % (``ladder_switch_fraction`` row). The corner runs of the ladder bench and the crossings are not in CI yet.
   * - R3
     - One rhigh width cannot give both 0.3 % ratio sigma and a short code-0 time constant,
       and mixed unit geometries shift the ratios in mismatch runs.
     - fatal
     - One unit geometry for R0 and every R2, graded by parallel strings; switches at the
       OUT end so an open branch adds one drain to OUT.
     - 30-sample rows amplitude_error_mismatch and electrode_current_mismatch; a
       30-sample run of the ``ladder`` bench. The one-geometry ladder is built (244 units of 1 x 40 um). The ladder deck with the kit's mismatch libraries, seeds 1 to 30, run outside signoff, gave at most 0.71 % (3 sigma, code 11). The 30-sample rows run in CI: 12 amplitude samples gave 0.44 to 0.62 % and 14 charge samples 0.67 to 5.71 nA, and the rest stall, so both rows are listed in signoff/pending.
   * - R4
     - The follower had no inverting input port, so a bench could not open its loop.
     - serious
     - gause_follower has INM. The top level ties DRV to INM, and the stability bench
       wires the leaves itself and breaks that tie with an LC break.
     - ``stability`` bench, both modes. Met: 70.4 deg at tt, 76.6 deg at slow_cold and 64.1 deg at fast_hot, worst of both modes (``stability`` bench, schematic).
   * - R5
     - After a power-down in loopback the counter wakes with a random code and TEST_EN is
       already synchronised high, so it is never cleared.
     - serious
     - Every flop is held in asynchronous reset while RDY or RST_N is low and leaves it
       through a two-flop reset synchroniser.
     - ``chain`` bench (EN low for 100 us at code 6, code 0 after wake-up, code 1 after one
       step). Built in the logic and the chain bench. Not measured: at 1 MHz the clocked runs stall with "Timestep too small", and at 100 kHz the chain runs had not finished after 30 minutes (listed).
   * - R6
     - The chain bench entered loopback with E_low still on ELEC, which shunts Rref and
       gives a ratio near 0.33.
     - serious
     - The loopback half of the chain is a second transient with the electrode removed.
       The datasheet states that loopback holds only with nothing on ELEC.
     - ``chain`` bench; one recorded loopback run with E_low attached. Built: the chain bench removes the electrode for its loopback half. Not measured (see R5). The recorded run with E_low attached in loopback is not done.
   * - R7
     - A running 1 MHz clock over a 16-code record put each run at 10 to 20 minutes and
       the mismatch rows far over the CI budget.
     - serious
     - Amplitude, charge and settling benches hold CLK low. Normal mode is combinational
       from ATT, so the clock's effect is left to the chain, supply and loopback benches.
     - Run times recorded in the README. Open: the clocked benches run CLK at 100 kHz in the chain and loopback benches to fit the run time. Measured times are in the README.
   * - R8
     - Nine flops on a free-running 1 MHz clock draw more than the logic's budget line.
     - minor
     - The kit clock-gate cell stops CLK to the sequencer while TEST_EN is low.
     - ``supply`` bench prints the logic's VDDL current in normal mode and loopback.
       Normal mode measured: 0.13 uA into VDDL at tt (``supply`` bench, CI run of 4f3086c, schematic). The loopback figure is not measured (see R5).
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
