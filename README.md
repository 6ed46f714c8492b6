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
unit. The datasheet is in `doc/datasheet.md`.

## Results

gause_ladder and gause_follower are drawn in Magic and every whole-chip bench simulates them
extracted (capacitance only). The other blocks are schematics (transistors with estimated wire
loads, the logic as sg13g2_stdcell transistors). The figures come from the CI run of commit
e957842 named under Run times. That run failed: the settling script found no settling for
code 15 at fast_hot, because the last fall window ran into the next TONE ramp. The script now
stops 1 % ahead of every edge, and run on that CI run's own records it gives the fast_hot
figure below with tt and slow_cold unchanged. CI has not run since.

| row | limit | tt | slow_cold | fast_hot | bench | status |
|---|---|---|---|---|---|---|
| supply_current | at most 6 uA, tt | 3.34 uA | | | supply | met |
| supply_current_stretch | at most 2 uA, tt | 3.34 uA | | | supply | stretch, missed |
| powerdown_current | at most 20 nA, fast_hot | | | 6.17 nA | powerdown | met |
| amplitude_error | at most 2 % | 0.402 % | 0.373 % | 1.129 % | amplitude | met; 1 % stretch missed at fast_hot |
| amplitude_error_mismatch (and _stretch) | at most 2 % (1 %), 30 samples | 0.40 to 0.68 % | | | amplitude | met |
| electrode_current | at most 40 nA | 0.45 nA | 0.58 nA | 3.03 nA | charge | met |
| electrode_current_mismatch | at most 40 nA, 30 samples | 0.08 to 8.16 nA | | | charge | met |
| settling | at most 10 us | 3.05 us | 4.07 us | no figure in CI; 2.09 us from the mended script on the CI run's records | settling | failed in CI at fast_hot, mended, not rerun in CI |
| phase_margin | at least 55 deg | 69.2 deg | 75.8 deg | 61.5 deg | stability | met, real chopper and ladder |
| startup | at most 100 us | 2.32 us | 3.81 us | 2.32 us | startup | met |
| loopback_ratio | at most 3 % | 0.48 % | 0.53 % | 0.43 % | loopback | met |
| function_typical, function_corners | 0 codes missed | 0 | 0 | 0 | chain | met |
| clock_amplitude_code15 (own row, F4) | at most 2 % | 0.068 % | 0.130 % | 0.130 % | supply | met |
| ladder_switch_fraction (own row) | at most 0.4 %, tt | 0.372 % | | | ladder | met |
| ladder_ratio_mismatch (own row) | at most 1 %, 30 samples | 0.16 to 0.85 % | | | ladder | met |
| model_agreement, logic_*, flow_* | | | | | | not built |

The two drawn blocks also sign off on their own, extracted, in `signoff/gause_ladder.toml`
and `signoff/gause_follower.toml`. Each gave SIGNOFF PASS (lock, DRC, LVS, extraction and the
block's row) in single `signoff run` calls on this tree. The failed CI run stopped before
reaching them.

| block | row | limit | tt | slow_cold | fast_hot | area |
|---|---|---|---|---|---|---|
| gause_ladder | ladder_ratio_error, at most 2 % | 0.005 % | 0.058 % | 0.656 % | 22,223 um2 |
| gause_follower | follower_phase_margin, at least 55 deg | 64.4 deg | 72.1 deg | 56.2 deg | 6,984 um2 |

`signoff/pending` lists each row and part not met or not built, with its reason.

Review runs (by `signoff sim`, at tt unless named). The `vcm_source` and `vcm_loopback`
benches carry no row, so `signoff run` and CI do not run them; `make mismatch` and `make
crossings` are outside CI too.

- R1, code 15 with the VCM source at 500 Ohm and at 0 Ohm, with the balance branch (schematic
  ladder and follower). DRV against VCM reads 299.00 uV with both, 0.0004 % apart (`vcm_source`
  bench). ATEST over DRV reads 0.49762 with both, 0.0014 % apart (`vcm_loopback` bench). Both
  meet the design review's 0.1 %. The drawn foot wire is 0.018 Ohm (`make layout`).
- R2, the `ladder` bench at tt, slow_cold, fast_hot and the four crossings: worst ratio error
  0.67 % (code 0 at fast_hot, open-switch leakage), each code's spread over the seven runs at
  most 0.15 points at codes 4 to 15 and 0.39 points at code 1 (listed, see the design review).
- R3, the `ladder_ratio_mismatch` row: worst sample 0.85 % against its 1 % (30 samples, drawn
  ladder).
- R6, E_low attached in loopback: ATEST over DRV at code 15 reads 0.170 at 10 kHz (third
  record of the `vcm_loopback` bench); 0.33 is its DC value.
- R8, VDDL current: 0.130 uA in normal mode with CLK at 1 MHz (`supply` bench) and 0.137 uA
  in loopback with CLK at 100 kHz (`loopback` bench, schematic run of commit 4da326f).
- Tolerance: at code 15, reltol 1e-5 moves the amplitude error from 0.072376 % to 0.072394 %
  (`vcm_source` bench, third record), far under a tenth of its 1.93-point margin. The settling
  bench runs at reltol 1e-5, since at 1e-4 codes 10 to 15 read up to 1.1 us slower (design
  notes).
- Crossings, `make -j6 crossings`: the ladder, stability, amplitude, start-up and loopback
  benches at ss 70 C 1.08 V, ff 0 C 1.08 V, ss with resistors bcs and ff with resistors wcs.
  Every specification row holds there (`doc/crossings.md`). The tt-only `ladder_switch_fraction`
  row reads up to 0.96 % there while the ratios stay within 0.12 %, which is listed.

## Getting started

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (0.3.0), xschem, ngspice 45, Yosys
with read_slang, Magic with the kit's magicrc, netgen, KLayout and its Python module, tclsh
with tcltest, and `signoff`. `signoff` is the project's sign-off
command and a required tool: only a run whose last line is SIGNOFF PASS is signed off.
gnuplot (Debian's gnuplot-nox) draws the demo plot.

| command | what it does |
|---|---|
| `make demo` | netlists the leaf cells, synthesises the logic, runs the chain bench at tt (about 8 minutes), prints the code table it measured and writes `build/chain_tt.png` |
| `make check` | everything CI runs: the Tcl tests, then `signoff run` on each configuration in `signoff/` |

Other targets: `make netlist` (xschem leaf netlists into `build/netlist`), `make layout`
(the Magic scripts in `layout/` write the drawn blocks into `build/gds` and print the foot
wire's resistance and the ladder's area), `make layout_png` (the layout pictures in `doc/`),
`make crossings` (each block's shortest bench at the four crossings of `crossings/gause.toml`,
written to `doc/crossings.md`), `make synth`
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
| `layout/` | Magic Tcl scripts that draw gause_ladder and gause_follower |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `rtl/`, `synth/` | the sequencer in SystemVerilog, its Yosys script and the netlist writer |
| `spice/` | the `gause` top level and its estimated wire loads |
| `benches/` | ngspice decks, one for each bench, the shared bench fixture, and the stimulus generator with the pin includes it writes |
| `scripts/` | Tcl extraction of the figures from ngspice raw files, and the layout picture script |
| `data/` | the declared code table, read by every bench |
| `signoff/` | the sign-off configurations (the chip and the two drawn blocks), the locked limits and the pending list |
| `tests/` | tcltest suites, with generated inputs in `tests/cases/` |
| `doc/` | datasheet, design review and design notes |

## Run times

Wall time of single-bench runs of the final tree (ladder and follower extracted), one ngspice
thread each, with three to seven runs sharing the 8 cores, so each is an upper bound on a quiet
machine. Each run is one bench at one corner; a 30-sample row adds 30 such runs at tt. Figures
marked (s) were measured on the schematic ladder and follower just before they were drawn, with
the same schedule.

| bench | record | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| amplitude, 16 codes, one period each, CLK low | 1.73 ms | 85 s | 82 s | 75 s |
| charge, 16 codes, ATT at the electrode's mean crossing, 1.5 to 3.5 periods each | 3.09 ms | 172 s (s) | 180 s (s) | 177 s |
| settling, 16 codes, one period each, E_low then E_high, reltol 1e-5 | 2 x 1.725 ms | 273 s (s) | 376 s | 290 s (s) |
| startup, wake-up breakpoints | 0.43 ms | 113 s | 119 s | 112 s |
| supply, CLK at 1 MHz, then two tone periods at code 15 | 0.521 ms | 1110 s | 734 s (s) | 909 s (s) |
| powerdown, CLK at 1 MHz | 0.15 ms | | | 232 s |
| loopback, 16 codes, CLK at 100 kHz | 1.625 ms | 554 s | 527 s | 575 s |
| chain, loopback half at 100 kHz, then 16 codes with CLK low | 0.925 ms + 3.09 ms | 383 s (s) | 530 s | 398 s (s) |
| stability (.ac, codes 0 and 15, both levels, three loads) | | 29 s | 36 s | 23 s |
| ladder (operating points) | | 11 s (30 samples: 106 s on 2 cores) | 12 s | 8 s |
| vcm_source, code 15, three records (schematic) | 3 x 0.33 ms | 55 s | | |
| vcm_loopback, code 15, three records, CLK at 100 kHz (schematic) | 3 x 0.825 ms | about 15 min | | |
| `make layout` (both blocks) | | a few seconds | | |
| `signoff run` of gause_ladder and gause_follower (DRC, LVS, extraction, one bench at three corners, 2 cores) | | 13 s and 10 s | | |
| `make -j6 crossings` (20 runs) | | 13 min | | |

One typical 16-code run (amplitude at tt) takes 85 s.
The CI run (`.ci/run` on a clean clone of commit e957842 beside the shared folder, with an
empty HOME) spent 2969 s (49 minutes) in `signoff run signoff/gause.toml` on 8 cores, over the
30-minute aim, and failed on the settling figure at fast_hot. The extracted core and the
longer runs of the supply bench at every corner cost more than the recut schedules saved.

## Open items

`signoff/pending` lists every row and part not met or not built yet, with its reason, and CI
prints it. The Verilog-A model, the logic's self-checking bench and OpenROAD flow and the
planted faults are not built yet. The tt-only switch-fraction row is over 0.4 % at three
crossings, the switch-term spread of the design review is not separated from open-switch
leakage at codes 1 to 3, and both stretch goals that are missed (supply current, and
amplitude error at fast_hot) stay listed too.
