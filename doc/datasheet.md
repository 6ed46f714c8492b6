# GAUSE datasheet

GAUSE drives a recording electrode with a square wave that is balanced about the electrode
return (VCM). A CMOS transmission-gate chopper switches the top of an rhigh ladder between
VREFP and VREFN at the TONE rate, the ladder foot sits at VCM, and a PMOS-input two-stage
follower buffers the selected tap onto DRV. DRV drives the electrode through a 100 kOhm rppd
resistor (Rdivider), and the node between Rdivider and the electrode is the ELEC pin. The
swing depends only on the reference span and on resistor ratios, never on the supply. There
is no trim, and every figure below is untrimmed.

All amplitudes are taken against the VCM pin, which is the electrode return.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | sg13_lv devices only |
| VREFP, VREFN | in | 0.275 V, 0.125 V | chopper references |
| VCM | in | 0.200 V | ladder foot and electrode return |
| IBIAS | in | 0.5 uA into the pin | bias current |
| TONE | in | logic, 50 % duty, 1 Hz to 10 kHz | excitation tone |
| CLK | in | logic, 1 MHz nominal | sequencer clock, used in loopback only |
| ATT[3:0] | in | logic | attenuation code in normal mode |
| EN | in | logic | low: power-down |
| TEST_EN | in | logic | high: loopback, code from the sequencer |
| TEST_STEP | in | logic, asynchronous | each rising edge advances the loopback code |
| RST_N | in | logic, asynchronous assert | clears the sequencer |
| ELEC | analog | VCM +- 75 mV | sense node to the electrode and the recording input |
| ATEST | analog | VCM +- 38 mV | loopback output, open in normal mode |

Logic pins swing between VSS and VDD.

## Operation

In normal mode (TEST_EN low) the code is set by ATT through combinational logic, so a new
code takes effect within a few nanoseconds and no clock is needed. CLK may keep running,
because the clock-gate cell keeps it away from the sequencer flops.

In loopback (TEST_EN high) the code comes from a 4-bit counter that starts at 0. Each
rising edge of TEST_STEP, synchronised to CLK, advances it by one, and code 15 wraps to 0.
ELEC is tied through Rref (100 kOhm rppd, matched to Rdivider) to VCM and brought out on
ATEST, so ATEST swings half of DRV at every code. Loopback holds only with no electrode on
ELEC, since an electrode in parallel with Rref changes the ratio (E_low gives about 0.33).

The loopback pin rules are:

- TEST_STEP must stay low from before EN rises until 100 us after it, and for 5 CLK periods
  after RST_N or TEST_EN rises. A pulse sent earlier is lost, and a level held high through
  the release is never taken as an edge.
- Each TEST_STEP level must last at least 2 CLK periods.
- Leaving loopback (TEST_EN low) clears the counter, so the next entry starts at code 0.

With EN low the chopper opens both references, the follower and bias are off, the logic
supply (VDDL) is switched off and every step switch opens. On EN rising, the logic leaves
reset only once VDDL is within about 80 mV of VDD, and the sequencer always starts at code 0.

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

Schematic figures (transistors with estimated wire loads, logic as sg13g2_stdcell
transistors), E_low electrode and 10 kHz tone unless stated, from single-bench runs of
`signoff sim signoff/gause.toml BENCH --corner CORNER` on commit 4da326f, which its CI run
repeated to every printed digit. Nothing here comes from a drawn or extracted
layout, and nothing from a model.

| parameter | condition | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| VDD current, enabled | normal mode, 1 MHz CLK | 3.34 uA | | | 6 uA at tt |
| VDDL (logic) current | normal mode, 1 MHz CLK | 0.130 uA | | | |
| VDDL (logic) current | loopback, 100 kHz CLK | 0.137 uA | | | |
| VDD current, power-down | EN low, tone and CLK running | | | 6.17 nA | 20 nA |
| DRV amplitude error | worst of 16 codes | 0.443 % | 0.402 % | 1.193 % | 2 % |
| DRV amplitude error, mismatch | worst of 16 codes, 30 samples at tt | 0.44 to 0.71 % | | | 2 % |
| ladder ratio error, mismatch | 3 sigma, worst code (code 11), 30 samples at tt | 0.72 % | | | |
| mean electrode current | worst of 16 codes | 1.07 nA | 1.19 nA | 3.63 nA | 40 nA |
| mean electrode current, mismatch | worst of 16 codes, 30 samples at tt | 0.42 to 5.71 nA | | | 40 nA |
| phase margin | worst of normal and loopback, ideal ladder stand-in | 70.4 deg | 76.6 deg | 64.1 deg | 55 deg |
| start-up | EN rising to DRV within 1 % | 2.43 us | 2.77 us | 2.15 us | 100 us |
| settling to 1 % | worst code and edge, E_low and E_high | 1.72 us | 2.37 us | 2.02 us | 10 us |
| loopback ratio error | ATEST over DRV against 0.5, worst of 16 codes (code 15) | 0.68 % | 0.70 % | 0.70 % | 3 % |
| loopback ratio, E_low on ELEC | code 15, 10 kHz | 0.168 | | | loopback needs ELEC open |

The corners are tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, 0 C, resistors and capacitors
wcs) and fast_hot (ff, 1.32 V, 70 C, bcs).
