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

RESULTS_TABLE

## Getting started

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (0.3.0), xschem, ngspice 45, Yosys
with read_slang, tclsh with tcltest, and `signoff`. `signoff` is the project's sign-off
command and a required tool: only a run whose last line is SIGNOFF PASS is signed off.
gnuplot (Debian's gnuplot-nox) draws the demo plot.

| command | what it does |
|---|---|
| `make demo` | netlists the leaf cells, synthesises the logic, runs the chain bench at tt, prints the code table it measured and writes `build/chain_tt.png` |
| `make check` | everything CI runs: the Tcl tests, then `signoff run` on each configuration in `signoff/` |

Other targets: `make netlist` (xschem leaf netlists into `build/netlist`), `make synth`
(Yosys and the SPICE netlist of the logic), `make test` (Tcl tests), `make codes`
(regenerates `data/code_table.csv` from the ladder bench at tt). `signoff sim
signoff/gause.toml BENCH --corner tt --samples 0` runs one bench at one corner.

## Layout of the project

| folder | contents |
|---|---|
| `xschem/` | the five analog leaf cells, schematics and symbols |
| `rtl/`, `synth/` | the sequencer in SystemVerilog, its Yosys script and the netlist writer |
| `spice/` | the `gause` top level and its estimated wire loads |
| `benches/` | ngspice decks, one for each bench, and the shared bench fixture |
| `scripts/` | Tcl extraction of the figures from ngspice raw files |
| `data/` | the declared code table, read by every bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tcltest suites, with generated inputs in `tests/cases/` |
| `doc/` | datasheet, design review and design notes |

## Run times

RUN_TIMES

## Open items

`signoff/pending` lists every row and part not met or not built yet, with its reason, and CI
prints it. The Verilog-A model, the logic's self-checking bench and OpenROAD flow, the drawn
ladder and follower, and the planted faults are not built yet.
