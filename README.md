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

Every figure below comes from the schematic (transistor level, with estimated wire loads and
the logic as sg13g2_stdcell transistors). Each was made by `signoff sim signoff/gause.toml
BENCH --corner CORNER --samples 0` (the 30-sample rows by `--samples 30` at tt) on the tree of
commit 4da326f, and the CI run of that commit named under Run times gave the same figures to
every printed digit. Nothing is drawn or extracted yet.

| row | limit | tt | slow_cold | fast_hot | bench | status |
|---|---|---|---|---|---|---|
| supply_current | at most 6 uA, tt | 3.34 uA | | | supply | met |
| supply_current_stretch | at most 2 uA, tt | 3.34 uA | | | supply | stretch, missed |
| powerdown_current | at most 20 nA, fast_hot | | | 6.17 nA | powerdown | met |
| amplitude_error | at most 2 % | 0.443 % | 0.402 % | 1.193 % | amplitude | met |
| amplitude_error_stretch | at most 1 % | 0.443 % | 0.402 % | 1.193 % | amplitude | stretch, missed at fast_hot |
| amplitude_error_mismatch (and _stretch) | at most 2 % (1 %), 30 samples | 0.44 to 0.71 % | | | amplitude | met |
| electrode_current | at most 40 nA | 1.07 nA | 1.19 nA | 3.63 nA | charge | met |
| electrode_current_mismatch | at most 40 nA, 30 samples | 0.42 to 5.71 nA | | | charge | met |
| settling | at most 10 us | 1.72 us | 2.37 us | 2.02 us | settling | met |
| phase_margin | at least 55 deg | 70.4 deg | 76.6 deg | 64.1 deg | stability | met, ideal ladder stand-in |
| startup | at most 100 us | 2.43 us | 2.77 us | 2.15 us | startup | met |
| loopback_ratio | at most 3 % | 0.68 % | 0.70 % | 0.70 % | loopback | met |
| function_typical | 0 codes missed, tt | 0 | | | chain | met |
| function_corners | 0 codes missed | 0 | 0 | 0 | chain | met |
| model_agreement | at most 2 % | | | | | not built |
| logic_bench, logic_reset | 0 | | | | | not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | | | | | not built |
| ladder_switch_fraction (own row) | at most 0.4 %, tt | 0.372 % | | | ladder | met |
| ladder_ratio_mismatch (own row) | at most 1 %, 30 samples | 0.14 to 0.73 % | | | ladder | met |

The stability bench still stands an ideal 1.2 MOhm resistor and 0.3 pF in for the chopper and
ladder, and loads the follower with E_low only, so its margins are listed as open in
`signoff/pending` until the real chopper and ladder are wired in. `signoff/pending` lists each
row and part not met or not built, with its reason.

Review runs at tt (schematic, commit 4da326f, by `signoff sim`). The `vcm_source` and
`vcm_loopback` benches carry no row, so `signoff run` and CI do not run them; `make mismatch`
is outside CI too, while its row `ladder_ratio_mismatch` runs in CI.

- R1, code 15 with the VCM source at 500 Ohm and at 0 Ohm. DRV against VCM: 299.11 uV and
  299.24 uV, 0.044 % apart (`vcm_source` bench), met. ATEST over DRV: 0.49658 and 0.49762,
  0.209 % apart against 0.1 % (`vcm_loopback` bench), not met. The tester's 10 MOhm load
  returns to ground, so 0.5 % of the VCM pin's ripple reaches ATEST; the design notes give
  the case. The same ripple makes code 15 the loopback bench's worst code (0.68 %, against
  0.48 % at code 0).
- R2, the `ladder` bench: every code within 0.0067 % of its declared ratio (the declared
  table was written by an earlier run of the same bench), largest Ron/R2 0.372 %.
- R3, `make mismatch`: the ladder bench over 30 fixed-seed samples, 3-sigma ratio error at
  most 0.72 % (code 11).
- R6, E_low attached in loopback: ATEST over DRV at code 15 reads 0.168 at 10 kHz (third
  record of the `vcm_loopback` bench); 0.33 is its DC value.
- R8, VDDL current: 0.130 uA in normal mode with CLK at 1 MHz (`supply` bench) and 0.137 uA
  in loopback with CLK at 100 kHz (`loopback` bench).
- Tolerance: at code 15, reltol 1e-5 moves the amplitude error from 0.035281 % to 0.035277 %
  (`vcm_source` bench, third record, 1490 against 1001 points), far under a tenth of its
  1.96-point margin. The settling bench runs at reltol 1e-5, since at 1e-4 codes 10 to 15
  read up to 1.1 us slower (design notes).

## Getting started

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (0.3.0), xschem, ngspice 45, Yosys
with read_slang, tclsh with tcltest, and `signoff`. `signoff` is the project's sign-off
command and a required tool: only a run whose last line is SIGNOFF PASS is signed off.
gnuplot (Debian's gnuplot-nox) draws the demo plot.

| command | what it does |
|---|---|
| `make demo` | netlists the leaf cells, synthesises the logic, runs the chain bench at tt (about 8 minutes), prints the code table it measured and writes `build/chain_tt.png` |
| `make check` | everything CI runs: the Tcl tests, then `signoff run` on each configuration in `signoff/` |

Other targets: `make netlist` (xschem leaf netlists into `build/netlist`), `make synth`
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
| `rtl/`, `synth/` | the sequencer in SystemVerilog, its Yosys script and the netlist writer |
| `spice/` | the `gause` top level and its estimated wire loads |
| `benches/` | ngspice decks, one for each bench, the shared bench fixture, and the stimulus generator with the pin includes it writes |
| `scripts/` | Tcl extraction of the figures from ngspice raw files |
| `data/` | the declared code table, read by every bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest suites, with generated inputs in `tests/cases/` |
| `doc/` | datasheet, design review and design notes |

## Run times

Wall time of the single-bench runs behind the Results table, one ngspice thread each, with
five to ten runs sharing the 8 cores, so each is an upper bound on a quiet machine. Each run
is one bench at one corner; a 30-sample row adds 30 such runs. Points are the time points of
the written record.

| bench | record | tt | slow_cold | fast_hot | per simulated ms |
|---|---|---|---|---|---|
| amplitude, 16 codes, one period each, CLK low | 1.73 ms | 76 s | 75 s | 82 s | 44 s |
| charge, 16 codes, three periods each, CLK low | 5.12 ms | 240 s (30 samples: 2471 s on 3 cores) | 226 s | 241 s | 47 s |
| settling, 16 codes, E_low then E_high, reltol 1e-5 | 2 x 3.52 ms | 610 s | 613 s | 626 s | 87 s |
| startup, wake-up breakpoints | 0.43 ms | 95 s | 100 s | 97 s | 221 s |
| supply, CLK at 1 MHz | 0.3 ms | 552 s | | | 1840 s |
| powerdown, CLK at 1 MHz | 0.15 ms | | | 209 s | 1390 s |
| loopback, 16 codes, CLK at 100 kHz | 1.625 ms | 562 s | 398 s | 445 s | 250 to 350 s |
| chain, loopback half at 100 kHz, then 16 codes with CLK low | 0.925 ms + 5.12 ms | 488 s | 479 s | 516 s | |
| vcm_source, code 15, three records | 3 x 0.33 ms | 55 s | | | |
| vcm_loopback, code 15, three records, CLK at 100 kHz | 3 x 0.825 ms | 856 s | | | 346 s |
| ladder (operating points), 30 samples | | 1 s each | | | |
| stability (.ac) | | 3 s | 3 s | 2 s | |

One typical 16-code run (amplitude at tt) takes 76 s. The chain's loopback record holds
27,163 points at tt over 92.5 CLK periods, about 145 for each CLK edge (tone edges and the
wake-up breakpoints included), and its normal record, with CLK low, 16,520 points over 5.12 ms.
The whole CI run (`.ci/run` on a clean clone of commit 4da326f beside the shared folder, with
an empty HOME) took 2043 s (34 minutes) on 8 cores, and ended SIGNOFF OPEN with only the rows
of `signoff/pending` open. `signoff run` does not run the vcm_source and vcm_loopback benches,
which carry no row.

## Open items

`signoff/pending` lists every row and part not met or not built yet, with its reason, and CI
prints it. The Verilog-A model, the logic's self-checking bench and OpenROAD flow, the drawn
ladder and follower, the planted faults and the crossing runs are not built yet. The stability
bench does not yet wire the real chopper and ladder, the supply bench does not yet hold code
15 with CLK at 1 MHz, and the loopback ratio at code 15 moves 0.209 % with the VCM source
impedance against the design review's 0.1 %. Both stretch goals that are missed (supply
current, and amplitude error at fast_hot) stay listed too.
