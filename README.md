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
the logic as sg13g2_stdcell transistors), from the CI run of `signoff run signoff/gause.toml`
on commit 4f3086c unless the run column names another. Nothing is drawn or extracted yet.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| supply_current | at most 6 uA, tt | 3.34 uA | | | met |
| supply_current_stretch | at most 2 uA, tt | 3.34 uA | | | stretch, not met |
| powerdown_current | at most 20 nA, fast_hot | | | 6.18 nA | met |
| amplitude_error | at most 2 % | 0.44 % | stalled | 1.19 % | pending |
| amplitude_error_mismatch | at most 2 %, 30 samples | 0.44 to 0.62 % in 12 of 30 samples | | | pending, most samples stall |
| electrode_current | at most 40 nA | 1.07 nA | stalled | 3.63 nA | pending |
| electrode_current_mismatch | at most 40 nA, 30 samples | 0.67 to 5.71 nA in 14 of 30 samples | | | pending, samples stall |
| settling | at most 10 us | 1.72 us | stalled | 2.05 us | pending |
| phase_margin | at least 55 deg | 70.4 deg | 76.6 deg | 64.1 deg | met |
| startup | at most 100 us | 2.43 us | 3.25 us | 2.16 us | met |
| loopback_ratio | at most 3 % | time-out | time-out | time-out | pending |
| function_typical | 0 codes missed, tt | time-out | | | pending |
| function_corners | 0 codes missed | time-out | time-out | time-out | pending |
| model_agreement | at most 2 % | | | | not built |
| logic_bench, logic_reset | 0 | | | | not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | | | | not built |
| ladder_switch_fraction (own row) | at most 0.4 %, tt | 0.372 % | | | met |

A stall is ngspice stopping with "Timestep too small", and a time-out is a run that had not
finished after signoff's 30 minutes. The design notes hold what is known of both. `signoff/pending` lists each row not met with its reason.

Recorded runs outside CI, at tt, schematic:

- Code 15 against the VCM pin with the VCM source at 500 Ohm and at 0 Ohm: 299.11 uV and
  299.24 uV, 0.044 % apart (`signoff sim signoff/gause.toml vcm_source --corner tt`).
- Ratio matching of the ladder: the `ladder` deck with the kit's mismatch libraries, seeds
  1 to 30, run one at a time outside signoff, gave at most 0.71 % (3 sigma, code 11).

## Getting started

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (0.3.0), xschem, ngspice 45, Yosys
with read_slang, tclsh with tcltest, and `signoff`. `signoff` is the project's sign-off
command and a required tool: only a run whose last line is SIGNOFF PASS is signed off.
gnuplot (Debian's gnuplot-nox) draws the demo plot.

| command | what it does |
|---|---|
| `make demo` | netlists the leaf cells, synthesises the logic, runs the chain bench at tt, prints the code table it measured and writes `build/chain_tt.png`. The chain run does not finish yet (see Results), so the demo stops there for now. |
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

Wall time of single runs in the CI run of commit 4f3086c on 8 cores, with eight ngspice runs
sharing them. Each run is one bench at one corner.

| bench | record | run time |
|---|---|---|
| amplitude, 16 codes, one period each | 1.73 ms | 175 s |
| charge, 16 codes, three periods each | 5.12 ms | 283 s |
| settling, slow_cold, stalled at 995 us | 3.52 ms twice | 220 s to the stall |
| startup | 0.43 ms | 37 s |
| supply, CLK at 1 MHz | 0.3 ms | 492 s |
| powerdown, CLK at 1 MHz, fast_hot | 0.15 ms | 105 s |
| stability (.ac) | | 1 s |

The loopback and chain runs (CLK at 100 kHz, first-order gear) had not finished after 30
minutes. The whole CI run took 53 minutes, of which the spec check took 3181 s.

## Open items

`signoff/pending` lists every row and part not met or not built yet, with its reason, and CI
prints it. The Verilog-A model, the logic's self-checking bench and OpenROAD flow, the drawn
ladder and follower, and the planted faults are not built yet.
