# GAUSE Verilog-A model

`model/gause.va` is a continuous-time behavioural model of the whole chip, with the pins of the
`gause` subcircuit. OpenVAF compiles it. It has no cross, timer, transition, idtmod or
absdelay, so every logic input acts through a tanh edge, and ngspice steps it like any
other OSDI device. It is meant for records far longer than the transistors can run, such as
1 Hz tones over several periods, and for the recording chip's own simulations.

## Equations

Each logic input is a level from 0 to 1:

    l(v) = (1 + tanh((v - VDD/2) / w)) / 2,    w = 0.02 VDD + 1 mV

The ratio of the code is the table of the 16 measured ratios, weighted by the four ATT levels
(a multilinear blend, so it equals ratio_n when the bits sit at a rail):

    k = sum over n of ratio_n * prod over bits b of (bit b of n ? l(ATTb) : 1 - l(ATTb))

| block | equation | parameters and where they come from |
|---|---|---|
| chopper | TOP to VREFP through rswitch / (l(EN) l(TONE)), to VREFN through rswitch / (l(EN) (1 - l(TONE))); the balance node the other way round, and rbalance from it to VCM | rswitch 10 Ohm (the measured ratios already hold the gates); rbalance = (VCM - VREFN) / I(VREFN) at code 0 with TONE high |
| ladder | TOP to VCM through r0 / (1 - k); OUT is k V(TOP, VCM) behind r0 k + rswitch, with cout from OUT to VCM | ratio_n from an operating point at each code (the high and low TONE levels over VREFP - VREFN); r0 = (1 - ratio_15)(VREFP - VCM) / I(VREFP) at code 15; cout from the ladder's -3 dB frequency at code 0 |
| follower | drive = a0 (V(OUT) - V(DRV) + vos) / (1 + s / (2 pi fp)); DRV is drive behind rout / l(EN) | a0 from the closed-loop DC transfer across the two references, corrected for the 110 kOhm load; fp so that the loop gain crosses unity where the follower's does; rout from the open-loop output impedance in parallel with 110 kOhm; vos from the midpoint of DRV at both references |
| refmux | rdiv from DRV to ELEC; rref / l(TEST_EN) from ELEC to VCM; rtest / l(TEST_EN) from ELEC to ATEST | operating points of gause_refmux alone at both TEST_EN levels |

The supply current, power-down leakage, the sequencer (in loopback the model takes its code
from ATT, not from TEST_STEP), the chopper's charge injection and the follower's slew are not
in the model. IBIAS, CLK, TEST_STEP and RST_N see only 1 pS to VSS.

## The model bench

`model` is a command bench of `signoff/gause.toml` (`tclsh scripts/model.tcl run`). At the
corner it runs at, it:

1. runs `benches/model_blocks.sp` (chopper, bias and ladder with its 15 STEP lines at each
   code, and the refmux alone) and `benches/model_follower.sp` (the follower with its loop
   broken at INM, as in the stability bench) through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`,
   so the drawn ladder and follower are extracted there as in every other bench;
2. writes `model_params.spice` in its run folder from those logs;
3. compiles `model/gause.va` with OpenVAF into the run folder;
4. runs the model (`benches/model_va.sp`) and the transistors (`benches/model_top.sp`) on one
   stimulus, `benches/pins/model.spice`: codes 15, 10, 5 and 0 at 10 kHz, E_low, CLK low, each
   ATT step at the electrode's mean crossing, 0.741 ms;
5. prints each code's ELEC peak-to-peak against VCM from both records (plateau means of the
   last whole period of each code) and `electrode_pp_error_pct`, the worst magnitude of the
   model's error.

Nothing is kept between runs. Figures of single `signoff sim signoff/gause.toml model --corner
C --samples 0 -j 1` runs (ladder and follower extracted, the rest schematic):

| corner | code 0 | code 5 | code 10 | code 15 | electrode_pp_error_pct | run time |
|---|---|---|---|---|---|---|
| tt | +0.52 % | +0.16 % | -0.45 % | -0.18 % | 0.52 % | 51 s |
| slow_cold | +0.76 % | +0.26 % | -0.43 % | -0.19 % | 0.76 % | 67 s, beside another run |
| fast_hot | +0.32 % | +0.08 % | -0.49 % | -0.22 % | 0.49 % | 68 s, beside another run |

The limit is 2 %. The parameters at tt were r0 1.250 MOhm, rbalance 1.245 MOhm, cout 0.31 pF,
a0 12,553, fp 363 Hz (4.6 MHz gain-bandwidth), rout 618 kOhm, vos 0.18 mV, rdiv 99.995 kOhm,
rref 100.05 kOhm and rtest 1.13 kOhm. The CI run of commit 7ea1dd6 gave the same figure
at every code and corner in 56, 53 and 51 s, with eight runs sharing the cores.

With the ladder's T-switches and hold filter (CI run of commit 8692064, 59, 59 and 58 s) the
model reads +0.50, +0.22, -0.89 and -0.18 % at codes 0, 5, 10 and 15 at tt, +0.74, +0.32,
-0.91 and -0.19 % at slow_cold and +0.32, +0.07, -0.68 and -0.21 % at fast_hot, so
`electrode_pp_error_pct` is 0.89, 0.91 and 0.68 %. Code 10 moved from about -0.45 % to
-0.9 %, with the transistors' swing the larger, while the ladder bench's ratio_10 still equals
the declared one. The cause has not been traced; the row's limit is 2 %.

With the planted fault that builds R2_15 from half its units (`tests/faults/r2_15_half.patch`,
applied to a copy and run once at tt), ratio_15 moved from 0.0019947 to 0.0023955, the model's
code-15 swing from 0.0575 mV to 0.0690 mV and the transistors' from 0.0576 mV to 0.0692 mV,
and the agreement stayed 0.52 %. The model follows the ladder it is measured from, so the
fault is caught by the amplitude row, not by this one.

## Long records

`make model-long` runs the model bench at tt, then `scripts/model_long.tcl` on its run folder:
the model alone with a square tone at 1 Hz to 10 kHz, codes 0 and 15, E_low and E_high, 6.25
periods each. It writes `doc/model_long.md`, failures included. In the run recorded there (the
tree of commit 8692064, with the T-switch ladder) all 36 records ran. On the first revision the
whole `make model-long` took 62 s, 8 s of it the records. At 1 Hz and up to 300 Hz ELEC is the DC divider of Rdivider and the
electrode (74.8 mV and 124.9 mV peak-to-peak at code 0 with E_low and E_high), steady from the
first whole period on. Above 1 kHz the electrode's capacitance takes over (29.9 mV at 10 kHz
with E_low, as the transistors' 29.8 mV).
