# GAUSE datasheet

GAUSE drives a recording electrode with a square wave that is balanced about the electrode
return (VCM). A CMOS transmission-gate chopper switches the top of an rhigh ladder between
VREFP and VREFN at the TONE rate, the ladder foot sits at VCM, and a PMOS-input class-AB
follower buffers the selected tap onto DRV. DRV drives the electrode through a 100 kOhm rppd
resistor (Rdivider), and the node between Rdivider and the electrode is the ELEC pin. The
swing depends only on the reference span and on resistor ratios, never on the supply. There
is no trim, and every figure below is untrimmed.

A second pair of gates in the chopper drives a balance branch (21 rhigh units, as R0) in
antiphase to the ladder top. It returns the ladder's code-15 current to VCM with the opposite
sign, so the VCM pin carries almost no current at the tone rate and the references see a
steady load of about 62 nA each.

The wide step switches of the fine codes (steps 8 to 15) are T-switches. While a step is open,
its middle node is held at DRV through a 1 MOhm and 0.5 pF filter, so the device on OUT sees
only the follower's offset and its subthreshold leakage no longer pulls the low plateau toward
VCM at the fast corner and 70 C.

The follower's output stage is a PMOS pull-up and an NMOS pull-down. A floating class-AB pair
between their gates, biased by two translinear loops, holds the quiescent current at about
0.45 uA and lets either device carry the electrode's edge current, so the supply no longer
carries a fixed class-A source. In power-down both output gates are clamped off and DRV is
left high-impedance.

All amplitudes are taken against the VCM pin, which is the electrode return.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | sg13_lv devices only |
| VREFP, VREFN | in | 0.275 V, 0.125 V | chopper references, each driven from 500 Ohm or less |
| VCM | in | 0.200 V | ladder foot and electrode return, driven from 500 Ohm or less |
| IBIAS | in | 0.5 uA into the pin | bias current, also sunk with EN low (switch the source off with EN) |
| TONE | in | logic, 50 % duty, 1 Hz to 10 kHz | excitation tone |
| CLK | in | logic, 1 MHz nominal | sequencer clock, used in loopback only |
| ATT[3:0] | in | logic | attenuation code in normal mode |
| EN | in | logic | low: power-down |
| TEST_EN | in | logic | high: loopback, code from the sequencer |
| TEST_STEP | in | logic, asynchronous | each rising edge advances the loopback code |
| RST_N | in | logic, asynchronous assert | clears the sequencer |
| ELEC | analog | VCM +- 75 mV | sense node to the electrode and the recording input |
| ATEST | analog | VCM +- 38 mV | loopback output, open in normal mode |

Logic pins swing between VSS and VDD. The electrode current returns through the VCM pin,
which the ladder foot shares, so the amplitude depends on the source impedance of the three
references. Every whole-chip figure in this datasheet was simulated with each of them driven
through 500 Ohm, and the code table with ideal sources.

## Operation

In normal mode (TEST_EN low) the code is set by ATT through combinational logic, so a new
code takes effect within a few nanoseconds and no clock is needed. CLK may keep running,
because the clock-gate cell keeps it away from the sequencer flops.

In loopback (TEST_EN high) the code comes from a 4-bit counter that starts at 0. Each
rising edge of TEST_STEP, synchronised to CLK, advances it by one, and code 15 wraps to 0.
ELEC is tied through Rref (100 kOhm rppd, matched to Rdivider) to VCM and brought out on
ATEST, so ATEST swings half of DRV at every code. Loopback holds only with no electrode on
ELEC, since an electrode in parallel with Rref changes the ratio (E_low gives 0.33 at DC and
0.17 at 10 kHz).

The loopback pin rules are:

- TEST_STEP must stay low from before EN rises until 100 us after it, and for 5 CLK periods
  after RST_N or TEST_EN rises. A pulse sent earlier is lost, and a level held high through
  the release is never taken as an edge.
- Each TEST_STEP level must last at least 2 CLK periods.
- Leaving loopback (TEST_EN low) clears the counter, so the next entry starts at code 0.

With EN low the chopper opens both references, the follower and the bias mirrors are off,
the logic supply (VDDL) is switched off and every step switch opens. The reference diode on
IBIAS is never switched, so the pin keeps sinking its current with EN low. Switch the bias
source off with EN. The VDD currents in this datasheet do not include the 0.5 uA into IBIAS.
On EN rising, the logic leaves reset only once VDDL is within about 80 mV of VDD, and the
sequencer always starts at code 0.

## Codes

The ratios are DRV peak-to-peak over VREFP - VREFN. They come from an operating point of the
ladder with its switches and the chopper at tt (`ladder` bench, schematic), and are kept in
`data/code_table.csv`, which every bench reads. The target law is 1:500^(n/15).

| ATT | ratio | attenuation 1:x | DRV swing (mV pp) |
|---|---|---|---|
| 0 | 0.999777 | 1.00022 | 149.967 |
| 1 | 0.655523 | 1.5255 | 98.3284 |
| 2 | 0.434093 | 2.30365 | 65.114 |
| 3 | 0.288116 | 3.47082 | 43.2174 |
| 4 | 0.191519 | 5.22141 | 28.7279 |
| 5 | 0.126025 | 7.93493 | 18.9037 |
| 6 | 0.0823964 | 12.1365 | 12.3595 |
| 7 | 0.055131 | 18.1386 | 8.26965 |
| 8 | 0.0362424 | 27.592 | 5.43636 |
| 9 | 0.0240402 | 41.597 | 3.60603 |
| 10 | 0.0157097 | 63.6549 | 2.35645 |
| 11 | 0.0105079 | 95.1665 | 1.57619 |
| 12 | 0.00693556 | 144.184 | 1.04033 |
| 13 | 0.00459325 | 217.711 | 0.688987 |
| 14 | 0.00300073 | 333.252 | 0.450109 |
| 15 | 0.00199476 | 501.313 | 0.299214 |

## Characteristics

E_low electrode and 10 kHz tone unless stated. All five analog blocks are drawn and
simulated extracted (capacitance only), with estimated loads on the routes between blocks and
to the pads, and the logic runs as sg13g2_stdcell transistors. The figures are from the CI run
of commit d295e8c (`signoff run signoff/gause.toml`), except where a row names another run.
Nothing in this table comes from the model.

| parameter | condition | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| VDD current, enabled | normal mode, code 0, 1 MHz CLK | 1.59 uA | | | 6 uA at tt (2 uA stretch) |
| VDDL (logic) current | normal mode, 1 MHz CLK (`make branches`, schematic, commit 1f0ece6) | 0.134 uA | | | |
| VDDL (logic) current | loopback, 100 kHz CLK (same run) | 0.140 uA | | | |
| VDD current, power-down | EN low, tone and CLK running | | | 9.87 nA | 20 nA |
| VCM pin current, power-down | EN low, E_low on ELEC | 0.71 nA | 0.20 nA | 11.47 nA | 40 nA |
| DRV amplitude error | worst of 16 codes | 0.373 % | 0.361 % | 0.750 % | 2 % |
| DRV amplitude error, mismatch | worst of 16 codes, 30 samples at tt | 0.37 to 0.60 % | | | 2 % |
| DRV amplitude error, clock running | code 15, CLK at 1 MHz | 0.031 % | 0.105 % | 0.285 % | 2 % |
| mean electrode current | worst of 16 codes | 5.28 nA | 3.77 nA | 10.07 nA | 40 nA |
| mean electrode current, mismatch | worst of 16 codes, 30 samples at tt | 0.74 to 14.00 nA | | | 40 nA |
| phase margin | codes 0 and 15, both levels, E_low, E_high and loopback | 74.5 deg | 82.7 deg | 64.6 deg | 55 deg |
| start-up | code 0, EN rising to DRV within 1 % | 7.76 us | 9.51 us | 6.48 us | 100 us |
| settling to 1 % | worst code and edge, E_low and E_high | 4.25 us | 3.97 us | 3.94 us | 10 us |
| loopback ratio error | ATEST over DRV against 0.5, worst of 16 codes | 0.48 % | 0.53 % | 0.43 % | 3 % |
| loopback ratio, E_low on ELEC | code 15, 10 kHz (vcm_loopback bench, schematic, first revision) | 0.170 | | | loopback needs ELEC open |

Of the 0.134 uA on VDDL in normal mode, 0.104 uA is the RDY comparator's sense leg and 29 nA
the sequencer (`supply_branches` bench at tt, schematic, in the same run).

The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C, resistors and capacitors
wcs) and fast_hot (ff, 1.32 V, 70 C, bcs). The crossings (ss at 70 C and 1.08 V, ff at 0 C and
1.08 V, ff at 70 C and 1.08 V with bcs, ss with bcs resistors, ff with wcs resistors) are kept
in `doc/crossings.md` (`make -j5 crossings` on commit 6218c4a, all five blocks extracted), and
every specification row holds there: the amplitude error within 0.731 %, the phase margin at
least 63.73 deg in the chip and 64.69 deg for the drawn follower alone, settling within
4.50 us, start-up (code 0) within 8.16 us and the loopback ratio error within 0.542 %. Each drawn
block's own row holds there too: the chopper within 0.056 %, the bias wake-up within 3.02 us
and the reference mux within 0.530 %.

## Blocks

Each analog block is drawn in Magic from its script in `layout/` and signed off on its own in a
configuration of kind analog, with its locked row on the extracted block (capacitance only)
and the load that the row describes. The schematic figures come from `signoff sim
signoff/gause_<block>.toml <bench> --schematic` at the three corners on commit 1f0ece6 (code
unchanged since), and the extracted ones from the CI run of commit d295e8c.

| block | row | limit | view | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| gause_chopper | TOP and TOPB plateaus against their own references (chopper_levels) | at most 0.2 % | schematic | 0.0202 % | 0.0296 % | 0.0221 % |
| | | | extracted | 0.0202 % | 0.0296 % | 0.0221 % |
| gause_ladder | worst divider ratio of 16 codes (ladder_ratios) | at most 2 % | schematic | 0.0134 % | 0.0592 % | 0.1000 % |
| | | | extracted | 0.0140 % | 0.0592 % | 0.0969 % |
| gause_follower | phase margin, both levels and electrodes (follower_stability) | at least 55 deg | schematic | 74.3 deg | 81.5 deg | 66.8 deg |
| | | | extracted | 73.0 deg | 80.2 deg | 64.7 deg |
| gause_bias | EN rising to RDY high and IBP within 2 mV (bias_wake) | at most 10 us | schematic | 2.51 us | 3.42 us | 2.23 us |
| | | | extracted | 2.63 us | 3.50 us | 2.32 us |
| gause_refmux | ATEST step over DRV step against 0.5 (refmux_loopback) | at most 1 % | schematic | 0.476 % | 0.523 % | 0.430 % |
| | | | extracted | 0.475 % | 0.523 % | 0.430 % |

The bias figure is IBP's settling at every corner, and RDY rises within 0.5 us of EN. The
refmux error is almost all the tester's 10 MOhm load behind the 50 kOhm of the two strings.

## Plots

Written by `make plots PLOT_RUN=build/signoff/gause/spec` (`scripts/plots.tcl`) from the records
of the CI run of commit d295e8c, with all five analog blocks extracted.

![DRV and ELEC over the 16 codes](gause_levels.png)

DRV and ELEC peak-to-peak against VCM over the 16 codes, from the chain bench's normal half
at tt (E_low, 10 kHz), beside the declared ratios.

![amplitude error per code](gause_amplitude_error.png)

DRV amplitude error of each code against its declared ratio, amplitude bench, at the three
corners.

![loopback ratio per code](gause_loopback.png)

ATEST over DRV at each code in loopback, loopback bench, at the three corners.

![follower loop gain and phase](gause_loop_gain.png)

The follower's return ratio at INM (loop broken there), stability bench at tt, TONE low,
codes 0 and 15, with E_low, E_high and the loopback load. Below about 1 kHz both codes read
-180 deg, from positive paths that stay closed while INM is broken: at code 15 the load current
through the VCM pin's 500 Ohm, which the ladder's small lower arm passes to INP, and at code 0
the open T-switches' hold, which reaches OUT through the subthreshold conductance of the open
devices. Both are far below one at the 0.29 to 0.58 MHz crossover, where the margin is read, and the
closed loop is stable (design notes, Ladder and chopper and Benches).

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the output
noise is an estimate from `.noise` of the enabled chip with all five blocks extracted, the
chopper held in each state and the sequencer's outputs held at code 0 or code 15
(`benches/noise.sp`, `make noise`, recorded in `doc/noise.md`). A check in the same runs shows
that one rhigh and one rppd unit each make exactly the thermal noise 4kTR of their resistance.
The electrode's own resistors are left noiseless.

| electrode | code | ELEC against VCM, 1 Hz to 10 kHz | over 0.30 mV peak-to-peak | density at 1 Hz | density at 10 kHz |
|---|---|---|---|---|---|
| E_low | 0 | 9.56 uV rms | 3.19 % | 2.6 uV/rtHz | 31 nV/rtHz |
| E_low | 15 | 8.69 uV rms | 2.90 % | 2.6 uV/rtHz | 25 nV/rtHz |
| E_high | 0 | 18.96 uV rms | 6.32 % | 4.4 uV/rtHz | 102 nV/rtHz |
| E_high | 15 | 16.66 uV rms | 5.55 % | 4.3 uV/rtHz | 80 nV/rtHz |

These are the tt figures, and the chopper state moves them by less than 0.01 uV. At slow_cold
the worst case is 18.93 uV rms (E_high, code 0, TONE low). The density at 1 Hz is about 80
times that at 10 kHz, close to the 100 of pure flicker noise, and it barely changes with the
code, so neither the references nor the ladder's code-dependent resistance is its source. At 1
Hz, the same deck on the schematic at tt (E_low, code 0, TONE high), run once outside git with
ngspice's per-device summary, puts 45 % of the noise power in the source halves of the
follower's self-cascoded input pair (MINP_SRC and MINM_SRC, 16/4 um PMOS), 20 % in the fold
source MTOP_SRC (6/8 um), 11 % in the mirror diode MDIODE (4/20 um) and most of the rest in the
follower's other current sources, all of it flicker noise. Larger input devices and fold source
are where a quieter revision would start. The smallest amplitude (0.30 mV peak-to-peak at code
15) is therefore about 24 dB above the integrated noise with E_high, and a 1 Hz to 10 kHz
measurement at code 15 should average over several tone periods.

## Model

`model/gause.va` is a continuous-time Verilog-A model of the chip (tanh-shaped logic edges,
the 16 measured ratios, the follower as offset, DC gain, one pole and output resistance,
Rdivider, Rref and the ladder current into VCM), compiled by OpenVAF. Its parameters are
measured at each corner by the `model` bench from the block netlists, and the model then
matches the transistors on ELEC peak-to-peak at codes 0, 5, 10 and 15 (10 kHz, E_low) within
0.78 % at tt, 0.97 % at slow_cold and 0.64 % at fast_hot (CI run of commit d295e8c, all five
blocks extracted; limit 2 %). `doc/model.md` gives its equations and parameters, and
`doc/model_long.md` its records from 1 Hz to 10 kHz with E_low and E_high. The model leaves
out the supply current, the sequencer and the chopper's charge injection.

## Sequencer

gause_ctrl is synthesised from `rtl/gause_ctrl.sv` onto sg13g2_stdcell and runs on VDDL.

- Self-checking bench (`tb/gause_ctrl_tb.sv`, Icarus, `logic` bench): STEP[15:1] against a
  reference model of the code sequence written in the bench, over all 16 codes in normal
  mode, TEST_STEP swept from -2 to +4 CLK periods around TEST_EN rising in quarter periods,
  loopback left at code 6 and entered again without a reset, TEST_STEP held high through
  the release of RST_N, RDY and TEST_EN, both limits of the pin rule at both CLK phases, the
  wrap from 15 to 0, RDY falling in loopback and the synchroniser latency (the code changes
  on the third gated CLK edge after TEST_STEP rises). 2,117 checks in 39 cases, 0 failures (CI run of commit d295e8c).
  A TEST_STEP rise up to 2.5 CLK periods after TEST_EN rises is lost and one from 2.75
  periods on is counted, inside the pin rule's 5 periods.
- Reset test (`tb/gause_ctrl_reset_tb.sv`): the synthesised netlist on the kit's cell models,
  with their specify blocks stripped by `scripts/strip_specify.tcl`, every flop forced
  unknown while RDY is low; 0 outputs unknown after the release (same run).
- Flow (`scripts/flow.tcl`, the kit's stock OpenROAD flow scripts, `flow/config.mk`): CLK at
  1 MHz (`flow/gause_ctrl.sdc`), slow and fast Liberty corners with a 5 % derate; 0 routing
  violations, worst setup slack 598.37 ns and hold slack 0.152 ns (same run). 1 MHz is CLK's nominal
  rate in the pin table; no faster CLK has been timed.

## Layout

The ladder is a common-centroid array of the one rhigh unit (1 x 40 um), 7 by 35 active units
inside a full ring of dummies tied to VSS, 333 units and 13,320 um2 of drawn rhigh. Every
branch's units are point-symmetric pairs about the array centre, and the worst branch centroid
sits 0.34 um from it against a 1.18 um column pitch. The step switches sit in a row at the OUT
end, with the T-switches' hold devices and inverters in a row under them, and the hold filter
(17 more units of the same rhigh and a 18.3 x 18.3 um MIM capacitor) beside the array. The foot
leaves on its own TopMetal1 wire (0.018 Ohm). The follower's input pair and mirror loads are
interdigitated with dummies at both ends. The mirror and its replica sit beside the pair's
drains above the nwell, and the unit current sources, their cascodes and the output devices
stand in matched rows with their translinear replicas and end dummies. RNULL is 40 rppd strips
of 20 um in series, and the 1.0 pF Miller capacitor sits beside the pull-up row.

The chopper's level shifters and drivers sit in one NMOS and one PMOS row. The transmission
gates' NMOS halves are ten 1.25 um fingers in one row, the TOP pair and the TOPB pair mirrored
about its centre with a dummy at each end, and the PMOS halves have their own row with end
dummies. The 21 balance units (the ladder's 1 x 40 um rhigh) stand in a row with a dummy at
each end inside a substrate ring. In the bias block the NMOS mirrors that share NBIAS (the
reference, the IBP leg, the RDY reference and sink legs) sit in one row of upper devices and
one of lower devices in the same order, with dummies at both ends, and the ten MSENSE fingers
face MSENSE_REF in mirror image. The two 60 x 60 um VDDL decoupling capacitors cover the
transistor rows, whose wiring stops at Metal3. The reference mux puts Rdivider and Rref in one
row of 42 rppd strips (2 x 38.42 um), interleaved in A B B A groups so that both strings share
one centroid, with a dummy strip at each end tied to VSS. REF_FOOT and DRV leave at the left,
beside the rows of loopback and test gates, and ELEC at the right.

Every port of every block is labelled on metal, and every block passes the kit's DRC deck and
LVS on its own (`signoff/gause_<block>.toml`).

| block | size | area |
|---|---|---|
| gause_chopper | 47.9 x 91.3 um | 4,368 um2 |
| gause_ladder | 71.5 x 407.6 um | 29,143 um2 |
| gause_follower | 111.2 x 138.5 um | 15,409 um2 |
| gause_bias | 143.2 x 61.2 um | 8,764 um2 |
| gause_refmux | 126.8 x 43.8 um | 5,558 um2 |
| analog blocks in all | | 63,242 um2 |

The sizes are the boxes that the layout scripts print. signoff's area figure of each block
differs by less than 1 % (5,511 um2 for gause_refmux, 4,371 um2 for gause_chopper).

![gause_chopper](gause_chopper.png) ![gause_ladder](gause_ladder.png) ![gause_follower](gause_follower.png)

![gause_bias](gause_bias.png) ![gause_refmux](gause_refmux.png)

The pictures are written by `make layout_png` from the GDS that `make layout` builds.
