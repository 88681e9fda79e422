# Phase balance under mismatch

## Symptom

In the `.ci/run` on commit 945d4b1 the balance row (anodic against cathodic current at full
scale, at most 2 % on the worst of 30 samples) was missed at one sample of each corner,
sample 11: 2.47 % at tt, 2.57 % at slow and 2.37 % at fast. The sigma of anodic/cathodic - 1
was 0.87 % against the 0.62 % that the mirror areas had been sized for.

## Cause

The anodic to cathodic ratio is set by four devices: the source output against the 1:1
turnaround, and the sink output against the sink input. The PMOS input device feeds both
phases and cancels. Besides the threshold and current-factor terms, the kit draws each MOS
instance's width and length once with a sigma of 3 nm, not scaled by area. On the first
cut's 1.2 um PMOS channels the length draw alone is about 0.3 % of current.

Each device's share was found by running the tt balance deck over the same 30 seeds with
the mismatch of every MOS instance switched off (`mm_ok=0`) except the group under test.
The decks were copies of signoff's sample decks of commit 945d4b1, run outside signoff.

| Group (first-cut sizes) | Size | Sigma of anodic/cathodic - 1 |
|---|---|---|
| sink input (XMin) | 154/2.8 um, 431 um2 | 0.55 % |
| sink output (XMout) | 3080/2.8 um | 0.15 % |
| turnaround (XMturn) | 168/1.2 um, 202 um2 | 0.66 % |
| source output (XMout) | 3360/1.2 um | 0.36 % |
| the five auxiliary amplifiers | | 0.11 % |
| PMOS input, cascodes, switches, DAC, bias, level shifters | | below 0.001 % |
| all together | | 0.87 % (worst sample 2.47 %) |

The turnaround and the sink input carry most of it. The plan's budget had left out the
length draw and assumed gm/Id of 13 /V, which the first cut met only at tt.

## Fix

The PMOS mirror devices (input, turnaround and source output) keep their widths and move to
a 2.4 um length. The sink mirror (input and output) moves to 5.6 um at the same widths, which
doubles its area. Longer channels at the same width also lower gm/Id to about 10 /V at tt,
which shrinks the threshold term further. Candidates were compared on the same 30 tt seeds
with every instance's mismatch on:

| Candidate | PMOS length | Sink length, width | Sigma | Worst of 30 |
|---|---|---|---|---|
| first cut | 1.2 um | 2.8 um, 1x | 0.87 % | 2.47 % |
| chosen | 2.4 um | 5.6 um, 1x | 0.45 % | 1.22 % |
| sink width doubled instead | 2.4 um | 2.8 um, 2x | 0.58 % | 1.26 % |
| PMOS at 3.6 um | 3.6 um | 5.6 um, 1x | 0.38 % | 0.85 % |

The 3.6 um PMOS was not taken, because it triples the PMOS gate line (about 22 pF at 1.2 um)
and with it the code-1 settling and the source output area.

With the chosen sizes, `signoff sim signoff/mimsy.toml balance --corner X` on commit 6a6d259
gave a worst sample of 0.96 % at tt, 1.20 % at slow and 1.08 % at fast. The instances added
since then shift the random stream, so the samples of later runs differ.

In the `.ci/run` on commit 1eb7ecb, with the drawn cells extracted and the sink core's fingers
joined, the 30 samples of each corner gave a sigma of 0.237 % at tt, 0.242 % at slow and
0.242 % at fast, and a worst sample (17) of 0.889, 0.920 and 0.842 % (the README's table).
Joining the fingers gives the sink's two mirror devices one draw each of the per-instance
length and width, which reads the row worse than the fingers apart (sink-joined-fingers.md).

## Headroom after the change

The longer channels raise the saturation voltage. Every mirror drain is still regulated at
the same level (vrn, vrp), and the operating-point listing (operating-points.md) gives the
margin vds - vdsat of each mirror device. The sink mirror keeps 50 mV at the fast corner,
which is the plan's figure.

## One transient for both phases

The balance bench first ran one transient from power-up for each phase and read the current
at its end (60 us). It now runs one: anodic at code 63 from power-up to 30 us, 1 us in idle
(break before make), then cathodic to 60 us, and measure/static.py reads each current 20 ns
before its phase ends, with the linearity bench's code (linearity-staircase.md). That takes
out one of the two power-ups, which cost about 680 time points each against some 20 for the
rest of a run. `signoff sim signoff/mimsy.toml balance --corner tt,slow,fast -j 2` ran all 90
samples through (13.2 CPU minutes, beside the linearity bench's 90 runs). In the five samples
compared with the `.ci/run` on commit aea5c64 (slow samples 1, 2, 3, 23 and 24), the anodic
current read 0.004 uA higher at 30 us than the earlier run read at 60 us, the cathodic
current within 0.001 uA, and mismatch_pct moved by 0.0006 points at most.
