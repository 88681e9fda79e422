# mimsy datasheet

mimsy is one channel of a biphasic current stimulator on IHP SG13G2. A 6-bit current DAC
with a 0.5 uA unit feeds a regulated-cascode PMOS source (anodic phase) and, through a
regulated 1:1 turnaround, a regulated-cascode NMOS sink (cathodic phase), both at a ratio
of 1:20. Full scale is 630 uA. A shorting switch ties the electrode to its return after
the pulse. The phase enables and the code come from a SystemVerilog pulse sequencer at
1.2 V and are level shifted to the analog supply.

## Pins

The SPICE order is `mimsy vdd vddl vss iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret`.

| Pin | Domain | Function |
|---|---|---|
| vdd | 3.0 to 3.6 V | analog supply |
| vddl | 1.08 to 1.32 V | logic supply of the level-shifter inputs |
| vss | 0 V | ground and substrate |
| iref | vdd | 5 uA reference current, sunk into the pin |
| d0 to d5 | vddl logic | amplitude code, d5 is the MSB |
| cathodic, anodic, shorting | vddl logic | phase enables, active high, never two at once |
| out | analog | electrode |
| ret | analog | electrode return, for the shorting switch |

## Operating conditions

| Parameter | Value |
|---|---|
| vdd | 3.0 to 3.6 V |
| Temperature | -20 to 85 C |
| Reference current | 5 uA |
| Electrode | 1 kOhm in series with 100 nF, shunted by 1 MOhm, return at vdd/2 |
| Output range | 0.5 V to vdd - 0.5 V |

## Sequencer

| Parameter | Default (cycles of the 1 MHz clock) |
|---|---|
| SETTLE_CYCLES | 32 |
| WAKE_CYCLES | 96 |
| CATHODIC_CYCLES | 50 |
| GAP_CYCLES | 10 |
| ANODIC_CYCLES | 50 |
| SHORTING_CYCLES | 50 |

A start pulse, taken only when idle, latches the amplitude into the code; a start at
amplitude 0 is ignored, so the code never drops to 0. Reset leaves code 1 in the DAC, so the
mirror gate lines never drift off. The settle state lets the lines reach the new code before
the cathodic phase: WAKE_CYCLES for the first pulse after reset, where the lines start from
their power-up state, and SETTLE_CYCLES for every later one, where the worst change is code 63
to 1, about 21 us in the sink (doc/notes/code1-settling.md).

## Performance

Figures from the `signoff run signoff/mimsy.toml` of `.ci/run` on commit 1eb7ecb, with the drawn
dac, sink core and aux_n extracted and the other cells from their schematics. Corners: tt
(3.3 V, 27 C), slow (ss, 3.0 V, -20 C, resistors and capacitors wcs) and fast (ff, 3.6 V,
85 C, bcs).

| Parameter | Condition | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| Full-scale current | out = vdd/2, sink | 630.4 uA | 630.3 uA | 630.6 uA | |
| Phase charge error | full scale, 50 us, worse phase | 0.054 % | 0.035 % | 0.091 % | at most 3 % |
| Cathodic less anodic charge | full scale, of the nominal charge | 0.0049 % | 0.0004 % | 0.013 % | at most 0.2 % |
| Phase charge error | code 1, after reset and after code 63 | 0.19 % | 0.20 % | 0.19 % | at most 3 % |
| Sink current change | out 0.5 V to vdd - 0.5 V | 0.0006 % | 0.0003 % | 0.0022 % | at most 0.5 % |
| Source current change | out 0.5 V to vdd - 0.5 V | 0.0014 % | 0.0001 % | 0.010 % | at most 0.5 % |
| DNL, worst sample | endpoint, out = vdd/2, 30 samples | 0.148 LSB | 0.156 LSB (24 samples ran) | 0.135 LSB (29 ran) | at most 0.5 LSB |
| INL, worst sample | endpoint, out = vdd/2, 30 samples | 0.130 LSB | 0.132 LSB (24 ran) | 0.142 LSB (29 ran) | at most 0.5 LSB |
| Anodic against cathodic current, worst sample | full scale, 30 samples | 0.89 % | 0.92 % | 0.84 % | at most 2 % |
| Least phase margin | every regulated loop, codes 1 and 63 | 55.96 deg | 57.36 deg | 56.73 deg | at least 50 deg |
| Start-up | vdd at 90 % to sink current within 1 % | 1.28 us | 1.14 us | 1.35 us | at most 50 us |
| Supply current | full scale, output current excluded | 160.0 uA | | | at most 200 uA |
| Shorting switch resistance | 0.3 V electrode, code 63 held | 131.6 Ohm | 177.8 Ohm | 112.4 Ohm | at most 250 Ohm |
| Open shorting switch leakage | code 63 held, both phases off | -0.13 nA | 0.001 nA | 3.4 nA | |

At ss, 3.0 V and 85 C the switch measures 226.7 Ohm (project row shorting_switch_hot). The
linearity runs that stopped are listed in signoff/pending. Mean and sigma of each mismatch
row are in the README.
