# GAUSE

GAUSE is a microwatt, charge-balanced excitation attenuator and electrode driver for an
implantable neural-recording chip on IHP SG13G2. It lets the implant run impedance
spectroscopy on its own electrodes. It delivers a square wave that is symmetric about the
electrode return (VCM), from 150 mV down to 0.30 mV peak-to-peak in 16 codes 3.6 dB apart,
at tones from 1 Hz to 10 kHz, on a few microamps. A loopback mode lets a production tester
check every code with no electrode attached.

```
 TONE ──► chopper ──TOP──► ladder ──OUT──► follower ──DRV──► Rdivider ──ELEC──► electrode ──► VCM
         VREFP/VREFN        ▲ STEP[15:1]                      refmux: Rref + TG to VCM, TG ELEC→ATEST
 ATT[3:0] TEST_EN TEST_STEP RST_N CLK ──► gause_ctrl (SystemVerilog, sg13g2_stdcell, on VDDL)
 EN IBIAS ──► bias: mirrors, power-down of chopper and follower, VDDL header and RDY for the logic
```

The attenuation rests on the ladder's step cell. Each step is a switch in series with a
resistor R2 hung in parallel with the lower arm, with every switch scaled to the same
fraction of its R2 and a replica of that fraction in series with the upper resistor R0, so
the switch resistance cancels in the ratio. All ladder resistors are strings of one rhigh
unit. The wide switches of steps 8 to 15 are T-switches: while a step is open, its middle
node is held at DRV through a 1 MOhm and 0.5 pF filter, so the device on OUT sees only the
follower's offset and its subthreshold leakage no longer pulls the low plateau toward VCM at
the fast corner and 70 C. The follower's output stage is class AB: a PMOS pull-up and an
NMOS pull-down, driven through a floating pair whose gates come from two translinear replica
loops, so the quiescent current (0.42 to 0.45 uA at tt) tracks over corners while either device
carries the electrode's edge current. The datasheet is in `doc/datasheet.md`.

## Results

All five analog blocks (chopper, ladder, follower, bias and reference mux) are drawn in Magic,
and every whole-chip bench simulates them extracted (capacitance only), with estimated loads on
the routes between blocks and to the pads and the logic as sg13g2_stdcell transistors. signoff
words the chip's rows "on the schematic" because the sequencer has no layout. The figures come
from the CI run of commit d295e8c named under Run times, in which signoff printed SIGNOFF PASS
for the chip (every binding row, the lock and the three planted faults of the chip) and for
each of the five drawn blocks.
Both stretch rows are met at every corner: the 1 % amplitude row since the ladder's T-switches,
and the 2 uA supply row since the class-AB follower (3.34 uA before it).

| row | limit | tt | slow_cold | fast_hot | bench | status |
|---|---|---|---|---|---|---|
| supply_current | VDD current at most 6 uA, tt | 1.59 uA | | | supply | met |
| supply_current_stretch | VDD current at most 2 uA, tt | 1.59 uA | | | supply | stretch, met |
| powerdown_current | VDD current at most 20 nA, fast_hot | | | 9.87 nA | powerdown | met |
| amplitude_error (and _stretch) | at most 2 % (1 %) | 0.373 % | 0.361 % | 0.750 % | amplitude | met |
| amplitude_error_mismatch (and _stretch) | at most 2 % (1 %), 30 samples | 0.37 to 0.60 % | | | amplitude | met |
| electrode_current | at most 40 nA | 5.28 nA | 3.77 nA | 10.07 nA | charge | met |
| electrode_current_mismatch | at most 40 nA, 30 samples | 0.74 to 14.00 nA | | | charge | met |
| settling | at most 10 us | 4.25 us | 3.97 us | 3.94 us | settling | met |
| phase_margin | at least 55 deg | 74.5 deg | 82.7 deg | 64.6 deg | stability | met, real chopper and ladder |
| startup | at most 100 us, code 0 | 7.76 us | 9.51 us | 6.48 us | startup | met |
| loopback_ratio | at most 3 % | 0.48 % | 0.53 % | 0.43 % | loopback | met |
| function_typical, function_corners | 0 codes missed | 0 | 0 | 0 | chain | met |
| clock_amplitude_code15 (own row, F4) | at most 2 % | 0.031 % | 0.105 % | 0.285 % | supply | met |
| powerdown_vcm_current (own row, B3) | at most 40 nA | 0.71 nA | 0.20 nA | 11.47 nA | powerdown | met |
| ladder_switch_fraction (own row) | at most 0.4 %, tt | 0.388 % | | | ladder | met |
| ladder_ratio_mismatch (own row) | at most 1 %, 30 samples | 0.14 to 0.78 % | | | ladder | met |
| model_agreement | at most 2 % | 0.78 % | 0.97 % | 0.64 % | model | met |
| logic_bench | 0 failures | 0 | | | logic | met (no corners) |
| logic_reset | 0 unknown outputs | 0 | | | logic | met (no corners) |
| flow_violations | 0 | 0 | | | flow | met (no corners) |
| flow_setup_slack | at least 0 ns, slow and fast corners, 5 % derate | 598.37 ns | | | flow | met (no corners) |
| flow_hold_slack | at least 0 ns, slow and fast corners, 5 % derate | 0.152 ns | | | flow | met (no corners) |

The chip's benches drive VREFP, VREFN and VCM through 500 Ohm each, and the ladder bench's
operating points use ideal sources. The supply rows count VDD current alone, without the
0.5 uA into IBIAS, which keeps flowing with EN low, so the bias source must be switched off
with EN (datasheet, Operation).

Each drawn block also signs off on its own, extracted, in `signoff/gause_<block>.toml`, with
its locked row on the block alone. Each gave SIGNOFF PASS (lock, DRC, LVS, extraction and the
block's row) in the same CI run. The datasheet sets each figure beside the schematic's.

| block | row and limit | tt | slow_cold | fast_hot | area |
|---|---|---|---|---|---|
| gause_chopper | chopper_level_error, at most 0.2 % | 0.020 % | 0.030 % | 0.022 % | 4,371 um2 |
| gause_ladder | ladder_ratio_error, at most 2 % | 0.014 % | 0.059 % | 0.097 % | 29,152 um2 |
| gause_follower | follower_phase_margin, at least 55 deg | 73.0 deg | 80.2 deg | 64.7 deg | 15,413 um2 |
| gause_bias | bias_wake_time, at most 10 us | 2.63 us | 3.50 us | 2.32 us | 8,764 um2 |
| gause_refmux | refmux_loopback_error, at most 1 % | 0.475 % | 0.523 % | 0.430 % | 5,511 um2 |

The model row compares the Verilog-A model with the transistors (ladder and follower
extracted); `doc/model.md` describes the model and its bench, and `doc/model_long.md` holds the
long 1 Hz to 10 kHz records on it. Its worst case moved from 0.76 % (slow_cold) before the
T-switches to 0.91 % (code 10 at slow_cold), to 0.95 % with the class-AB follower and to
0.97 % with all five blocks extracted, which has not been traced. The logic bench runs the
sequencer's RTL in Icarus against a reference model of the code sequence (2,117 checks in 39
cases) and the reset test runs the synthesised netlist on the kit's cell models. The flow runs
the kit's stock OpenROAD flow on gause_ctrl at 1 MHz.

`signoff/pending` lists each row and part not met or not built, with its reason.

Planted faults. Each is a patch under `tests/faults/` whose first lines say that it is a
deliberate test bug; `signoff run` applies it to a copy of the project, rebuilds and runs the
check named, which must go from pass to fail.

| fault | patch | caught by |
|---|---|---|
| R2_15 built from 4 of its 8 rhigh units, in schematic and layout | `r2_15_half.patch` | `spec:amplitude_error`: 19.73 to 20.05 % over the three corners; the model's ratio_15 moves from 0.00199 to 0.00240 (single model run at tt on the first revision, `doc/model.md`) |
| the Miller capacitor's top plate wired to PG ahead of the nulling resistor | `cmiller_on_pg.patch` | `spec:phase_margin`: 38.1 deg at tt, 39.7 deg at slow_cold and 36.2 deg at fast_hot (worst load and mode) |
| one ladder unit moved off its common-centroid place and left unconnected | `ladder_unit_stray.patch` | `lvs` of gause_ladder: 25 rhigh in the layout against 23 in the schematic (parallel ones as one), 65 nets against 61 |
| the edge detector reads the first synchroniser stage | `edge_first_stage.patch` | `spec:logic_bench`: 37 failures |

All four were caught in the CI run of d295e8c; the chip's three took 275 s of it and the
ladder's 5 s.

Review runs (by `signoff sim`, at tt unless named, on this machine with several runs sharing
the cores). The `vcm_source`, `vcm_loopback` and `follower_ladder` benches carry no row, so
`signoff run` and CI do not run them, the `supply_branches`, `logic_supply` and `noise` benches
sit in `estimates/gause.toml` outside CI, and `make mismatch` and `make crossings` are
outside CI too.

- R1, code 15 with the VCM source at 500 Ohm and at 0 Ohm, with the balance branch (schematic
  ladder and follower of the first revision, before the T-switches; not rerun since). DRV
  against VCM reads 299.00 uV with both, 0.0004 % apart (`vcm_source` bench). ATEST over DRV
  reads 0.49762 with both, 0.0014 % apart (`vcm_loopback` bench). Both meet the design review's
  0.1 %. The drawn foot wire is 0.018 Ohm (`make layout`).
- R2, the `ladder` bench with all five blocks extracted at tt (CI run of d295e8c), slow_cold
  and fast_hot (`signoff sim` on 1f0ece6) and the five crossings (`make crossings`): worst
  ratio error 0.161 % (code 0 at fast_hot), and each code's error spreads by at most 0.18
  points over the eight runs (code 0; 0.12, 0.09 and 0.07 at codes 1 to 3, which read 0.39,
  0.26 and 0.19 before the T-switches). The design review's 0.2 % holds.
- B2, open-switch leakage, `ladder` bench at fast_hot, code 0, low plateau, extracted: before
  the T-switches (commit 8b46d29) 1.08 nA came up the open branches, 849 pA of it through R2_12
  to R2_15, and OUT sat 945 uV inside TOP against 90 uV on the high plateau (code 0 at
  -0.668 %). With the T-switches and the hold filter the outer devices send 2.3 nA to the hold
  instead, OUT sits 288 uV inside TOP on the low plateau and 73 uV outside it on the high one,
  and code 0 reads -0.121 %. The amplitude row at fast_hot went from 1.150 % to 0.602 % (CI
  runs of 7ea1dd6 and 8692064). With the class-AB follower, whose systematic offset at fast_hot is
  1.3 mV and reaches the outer devices through the hold, OUT sits 321 uV inside TOP and
  code 0 reads -0.161 % (`ladder` bench at fast_hot); the amplitude row reads 0.750 % there.
- G3, the `stability` bench with `--at rvcm=1m`: at code 15 the phase at 1 Hz returns from
  -180 deg to -0.17, -0.30 and -0.15 deg (E_low, E_high, loopback), and the margin at crossover
  moves by 0.19 deg at most (design notes).
- G4, at fast_hot with the class-A follower: the drawn follower alone read 56.16 deg
  (`follower_stability`), the same bench with the real chopper and ladder as its source
  61.25 deg (`follower_ladder`), and the chip's `stability` bench 61.29 deg, so the source
  accounted for the difference (design notes). With the class-AB follower and all five
  blocks drawn the two read 64.71 and 64.63 deg at fast_hot (CI run of d295e8c), and at least
  64.69 and 63.73 deg at the crossings.
- B4, the supply breakdown by branch (`supply_branches` bench at tt, schematic): with the
  class-A follower its output stage drew 2.08 uA, its first stage 0.62 uA, the IBP leg
  0.41 uA, the RDY comparator 0.21 uA and the sequencer 28 nA of 3.34 uA. With the class-AB
  follower the pull-up draws 0.615 uA, the first stage 0.196 uA, the fold source 0.147 uA, the
  class-AB control 0.197 uA, the IBP leg 0.205 uA, the RDY comparator 0.206 uA and the
  sequencer 28 nA of 1.596 uA over the old two-period window. Over the present one-period
  window the pull-up reads 0.611 uA of 1.593 uA (`make branches` on commit 1f0ece6; design
  notes).
- R6, E_low attached in loopback: ATEST over DRV at code 15 reads 0.170 at 10 kHz (third
  record of the `vcm_loopback` bench, first revision); 0.33 is its DC value.
- R8, VDDL current: 0.134 uA in normal mode with CLK at 1 MHz (`supply_branches` bench) and
  0.140 uA in loopback with CLK at 100 kHz (`logic_supply` bench), `make branches` on commit
  1f0ece6, at tt on the schematic, because the extracted bias block's devices carry no names.
  Of the 0.134 uA that the header delivers in normal mode, 0.104 uA is the RDY comparator's
  sense leg and 29 nA the sequencer.
- Tolerances, each from a measured comparison (the deck says which): the amplitude, charge
  and supply benches run at trtol 20, the amplitude stimulus has a corner every 0.5 ns on each
  edge, and the loopback and chain benches put 1 fF on every node (cshunt). The last two
  carried the benches through stalls that came with the T-switch ladder (loopback at ff and
  0 C, the chain's wake-up at slow_cold, one amplitude mismatch sample; design notes). At
  code 15, reltol 1e-5 moves the amplitude error from 0.072376 % to 0.072394 % (`vcm_source`
  bench, first revision), far under a tenth of its margin. The settling bench runs at reltol
  1e-5, since at 1e-4 codes 10 to 15 read up to 1.1 us slower (design notes).
- Crossings, `make -j5 crossings` on commit 6218c4a: each drawn block's own bench and the
  chip's ladder, follower_stability, stability, amplitude, settling, start-up and loopback
  benches at the five crossings, all five blocks extracted (`doc/crossings.md`). Every
  specification row holds there: amplitude error at most 0.731 % (ff_hot_low_vdd), phase margin
  at least 63.73 deg in the chip and 64.69 deg for the drawn follower alone, settling at most
  4.50 us, loopback ratio error at most 0.542 %, start-up (code 0) at most 8.16 us. So do the drawn
  blocks' own rows: chopper levels within 0.056 %, bias wake-up within 3.02 us, reference mux
  within 0.530 %. The tt-only `ladder_switch_fraction` row reads up to 0.96 % there while the
  ratios stay within 0.12 %, which is listed.
- Noise at ELEC, `make noise` (`.noise` of the enabled chip, all five blocks extracted, an
  estimate): at most 18.96 uV rms from 1 Hz to 10 kHz with E_high and 9.56 uV rms with E_low
  at tt, 6.3 % and 3.2 % of the smallest amplitude (0.30 mV peak-to-peak), and 18.93 uV rms at
  slow_cold (`doc/noise.md`).

## Getting started

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (0.3.0), xschem, ngspice 45, Yosys
with read_slang, Magic with the kit's magicrc, netgen, KLayout and its Python module, tclsh
with tcltest, and `signoff`. `signoff` is the project's sign-off
command and a required tool: only a run whose last line is SIGNOFF PASS is signed off.
The logic and model benches need Icarus Verilog (iverilog, vvp) and OpenVAF, the flow needs
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` and tcllib's json package, and
gnuplot (Debian's gnuplot-nox) draws the plots. `scripts/packages.sh` installs the Debian
packages (tcl, make, gnuplot-nox, tcllib) where they are missing, and `make demo`, `make test`
and `.ci/run` all call it. `.ci/run` then checks that the other tools are there.

| command | what it does |
|---|---|
| `make demo` | installs the Debian packages the machine lacks (`scripts/packages.sh`), netlists the leaf cells, synthesises the logic, draws the layout, runs the chain bench at tt (about 17 minutes), prints the code table it measured and writes `build/chain_tt.png` |
| `make check` | everything CI runs: the Debian packages, the Tcl tests, then `signoff run` on each configuration in `signoff/` |

`scripts/packages.sh` needs root (or sudo without a password) only when a package is missing.
Both commands were run as a new user would, each on a fresh clone with an empty HOME: `make
demo` on commit d295e8c (exit 0 in 1048 s, every code of the table within 0.37 % of its declared ratio), and `make check` through `.ci/run` on commit d295e8c
(exit 0 in 4009 s, SIGNOFF PASS for all six configurations).

Other targets: `make netlist` (xschem leaf netlists into `build/netlist`), `make layout`
(the Magic scripts in `layout/` write the drawn blocks into `build/gds` and print the foot
wire's resistance and the ladder's area), `make layout_png` (the layout pictures in `doc/`),
`make crossings` (each drawn block's own bench and the chip's ladder, stability, amplitude,
settling, start-up and loopback benches at the five crossings of `crossings/gause.toml`,
written to `doc/crossings.md`), `make noise` (the `.noise` estimate at ELEC at tt and
slow_cold, written to `doc/noise.md`), `make branches` (the supply by branch and the VDDL
current in loopback, at tt on the schematic), `make logic` (the sequencer's bench and reset test into
`build/logic`), `make flow` (the OpenROAD flow into `build/flow`), `make model-long` (the model
bench at tt, then the long records on the model, written to `doc/model_long.md`), `make plots
PLOT_RUN=FOLDER` (the datasheet's plots from the `spec` folder of a sign-off run), `make synth`
(Yosys and the SPICE netlist of the logic), `make test` (Tcl tests), `make codes`
(regenerates `data/code_table.csv` from the ladder bench at tt), `make mismatch` (the ladder
bench over 30 samples and each code's 3-sigma ratio error), `make stimulus` (rewrites the
logic-pin sources in `benches/pins/` with `benches/stimulus.tcl`; the includes are generated
files and are committed). `signoff sim signoff/gause.toml BENCH --corner tt --samples 0` runs
one bench at one corner.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | the five analog leaf cells, schematics and symbols |
| `layout/` | Magic Tcl scripts that draw the five analog blocks |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `estimates/` | the configuration of the records outside CI: the noise estimate and the supply by branch |
| `rtl/`, `synth/` | the sequencer in SystemVerilog, its Yosys script and the netlist writer |
| `tb/` | the sequencer's self-checking bench and reset test, in SystemVerilog for Icarus |
| `flow/` | the OpenROAD flow's design configuration and constraints for gause_ctrl |
| `model/` | the Verilog-A model |
| `spice/` | the `gause` top level and its estimated wire loads |
| `benches/` | ngspice decks, one for each bench, the shared bench fixture, and the stimulus generator with the pin includes it writes |
| `scripts/` | Tcl extraction of the figures from ngspice raw files, and the layout picture script |
| `data/` | the declared code table, read by every bench |
| `signoff/` | the sign-off configurations (the chip and the five drawn blocks), the locked limits and the pending list |
| `tests/` | tcltest suites, with generated inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review and design notes |

## Run times

Wall time of each run inside the CI run of commit d295e8c, one ngspice thread each with eight
runs sharing the 8 cores (from the run folders' file times). Each run is one bench at one
corner; a 30-sample row adds 30 such runs at tt. Machines of this kind differ: start-up at tt
took 104 s alone on one and 160 s alone on another of the earlier machines. The last column
gives the same bench at tt in the class-AB step's CI run, with only the ladder and follower
drawn (a commit not kept in the history, with the code of 6a63969).

| bench | record | tt | slow_cold | fast_hot | tt, two blocks drawn |
|---|---|---|---|---|---|
| amplitude, 16 codes, one period each, CLK low, trtol 20, 0.5 ns edge corners | 1.63 ms | 134 s (30 samples: 100 to 161 s) | 135 s | 131 s | 97 s |
| charge, 16 codes, ATT at the electrode's mean crossing, 1.5 to 3.5 periods each, trtol 20 | 2.99 ms | 240 s (30 samples: 227 to 268 s) | 221 s | 224 s | 219 s |
| settling, 16 codes, one period each, E_low then E_high, reltol 1e-5 | 2 x 1.725 ms | 752 s | 761 s | 710 s | 548 s |
| startup, code 0, wake-up breakpoints | 0.23 ms | 180 s | 171 s | 173 s | 159 s |
| supply, CLK at 1 MHz, two tone periods at code 15, then one at code 0, trtol 20 | 0.342 ms | 843 s | 728 s | 817 s | 951 s (0.442 ms) |
| powerdown, CLK at 1 MHz | 0.15 ms | 281 s | 254 s | 299 s | 251 s |
| loopback, 16 codes, CLK at 100 kHz, cshunt | 1.625 ms | 915 s | 864 s | 948 s | 757 s |
| chain, loopback half at 100 kHz, then 16 codes with CLK low, cshunt | 0.925 ms + 2.99 ms | 1029 s | 1009 s | 1011 s | 894 s |
| stability (.ac, codes 0 and 15, both levels, three loads) | | 140 s | 158 s | 133 s | 146 s |
| model, block benches, then model and transistors, 4 codes | 0.741 ms | 105 s | 107 s | 98 s | 100 s |
| logic, Icarus bench and reset test (no corners) | | about 1 s | | | about 1 s |
| flow, OpenROAD on gause_ctrl (no corners) | | 58 s | | | 56 s |
| ladder (operating points, with the bias and follower, reltol 5e-5) | | 104 s (30 samples: 91 to 154 s) | | | 107 s |
| faults of the chip (three patched copies, each running its row) | | 275 s | | | 363 s |
| supply_branches, the supply record with the branch currents (schematic, `make branches`, beside up to seven other runs) | 0.341 ms | 780 s | | | |
| logic_supply, loopback at 100 kHz for the VDDL current (schematic, `make branches`) | 0.42 ms | 175 s | | | |
| noise, `.noise` at 8 settings with the resistor check (`make noise`, beside other runs) | | 94 s | 246 s | | |
| vcm_source, code 15, three records (schematic, first revision, single run, earlier machine) | 3 x 0.33 ms | 55 s | | | |
| vcm_loopback, code 15, three records, CLK at 100 kHz (schematic, first revision, single run, earlier machine) | 3 x 0.825 ms | about 15 min | | | |
| `make layout` (five blocks) | | a few seconds | | | |
| `signoff run` of each drawn block (DRC, LVS, extraction, one bench at three corners; the ladder's fault) | | 11 to 32 s | | | |
| `make -j5 crossings` (50 runs, commit 6218c4a, with up to four other runs beside it in its first 20 minutes) | | 52 minutes | | | |

The runs of the chip sum to 28,692 core-seconds in the CI run of d295e8c, against 24,691 in
the class-AB step's CI run with two blocks drawn, 17,477 in that of 8692064 with the class-A
follower, and the 20,000 core-seconds aim. The CI run (`.ci/run` on a clean clone of commit
d295e8c, with an empty HOME) took 4009 s (67 minutes) on 8 cores, of which 3657 s in the chip's
spec group and 275 s in its faults. Three more extracted blocks made every transient slower:
the settling bench by 37 %, the amplitude bench by 38 %, the loopback, chain and charge
benches by 10 to 21 % at tt. Three attempts on the run time are recorded in the design notes:
the class-AB step's tolerance recut, the ladder bench as one DC sweep (reverted after a point
fell back to the transient operating point), and the supply record cut from 442 us to 342 us
(843 s at tt against 951 s before, with the three blocks drawn). Both the 30-minute aim and
the 20,000 core-seconds stay listed under `ci_time`, with the best figures those of 8692064.

## Open items

`signoff/pending` lists every row and part not met or not built yet, with its reason, and CI
prints it. The tone divider that the specification announces for a later revision is not
built. The tt-only switch-fraction row is over 0.4 % at four crossings and at slow_cold and
fast_hot, two devices of the class-AB follower leave saturation at 70 C (design review B1),
and CI takes longer than its 30-minute aim and the chip's runs more than 20,000
core-seconds. These stay listed.
