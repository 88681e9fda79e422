# Linearity from operating points and a staircase in each phase

## Design

benches/gen_linearity.py writes benches/linearity.sp. The deck runs the same sequence in each
phase, cathodic first and then anodic, with the phase set by altering the enable sources:

1. an operating point at code 0, which gives that phase's current at code 0;
2. a transient from the operating point at code 63 that steps the code down to 1, one code
   change per hold.

The code and the enables reach the channel through the sg13g2_buf_2 drivers and the channel's
own level shifters in both analyses. The bit sources carry a dc value of 0 for the operating
point and a pwl staircase with 2 ns edges for the transient.

The transient runs with the truncation-error check off (`.option trtol=1e6`). The step then
restarts at about 0.2 ns after each edge, doubles until it reaches 20 us, and stays there.
Each hold is 40 us + 320 us / code (45 us at code 63, 360 us at code 1), so every hold ends
on steps of 5 to 20 us, far longer than any settling of the lines, and the current at its end
is the operating point of that code to within the Newton tolerance. The truncation check
shapes only the path between operating points, and the comparison below holds every reading
to its operating point; reltol, abstol and the iteration limits stay those of
signoff/mimsy.toml. One transient is 4.03 ms long and takes about 1500 time points.

benches/dcmeasure.py reads linearity_zero.txt (code 0 of each phase) and one staircase file
for each phase. It takes each current 20 ns before the next code reaches the channel, as
before, and also the change of that current over the last step of its hold. settle_lsb is the
largest such change in LSB, and a change above 0.01 LSB fails the run. The checks of missing
or garbled files, codes never held or held twice, and currents of the wrong sign are kept.

## Cost

User CPU seconds of `signoff sim signoff/mimsy.toml linearity --corner C --samples 0`, read with
`time`, on the tree of commit 45511f4 with the drawn dac, sink_core and aux_n extracted, while
other runs shared the machine:

| Bench | tt | slow | fast |
|---|---|---|---|
| code staircase through both phases, as committed before | 245 | 260 | 269 |
| operating points and a staircase in each phase | 82 | 87 | 76 |

The same run with `--schematic` took 25 CPU s at tt for the new bench. It takes 22900 Newton
iterations there: 6300 in the two operating points at code 0 and 16600 in the two transients,
of which about 1600 each go to the operating point at code 63 that starts it. The drawn cells
carry one device instance for each finger (269 in the sink_core alone), so every iteration
costs about three times as much as with the schematic. The 30 samples of the fast corner took
33.5 CPU minutes with three runs at once.

## Comparison

Every code of each phase was also taken as an operating point of its own: 128 operating
points from a copy of the new bench's run deck, whose control block sets the sources for
each code and runs `op` (844, 890 and 692 CPU s at tt, slow and fast). Nominal figures on the
same tree, in LSB:

| Corner | Phase | DNL, new bench | DNL, operating points | DNL, committed staircase | INL, new bench | INL, operating points | INL, committed staircase |
|---|---|---|---|---|---|---|---|
| tt | anodic | 0.00046 | 0.00046 | 0.792 | 0.00100 | 0.00100 | 0.792 |
| tt | cathodic | 0.00047 | 0.00047 | 0.045 | 0.00105 | 0.00106 | 0.443 |
| slow | anodic | 0.00053 | 0.00053 | 0.190 | 0.00057 | 0.00057 | 0.190 |
| slow | cathodic | 0.00053 | 0.00053 | 0.042 | 0.00046 | 0.00047 | 0.382 |
| fast | anodic | 0.00060 | 0.00060 | 0.868 | 0.00323 | 0.00323 | 0.978 |
| fast | cathodic | 0.00190 | 0.00190 | 0.055 | 0.00353 | 0.00354 | 0.539 |

The new bench's current at every code lies within 0.00004 LSB of that code's operating point,
and its figures agree within 0.00002 LSB. The committed staircase no longer settles with the
longer mirror devices: anodic code 1 (code 2 at fast) starts from lines that are off and reads
up to 0.98 LSB low, and the cathodic codes near 12 read up to 0.54 LSB high, so it misses the
0.02 LSB agreement by far. The same staircase with every hold made eight times longer stopped
at tt and slow (see below), so the operating points stand in as the reference.

## Mismatch samples

`signoff sim signoff/mimsy.toml linearity --corner C -j 6` on commit 89d17ea with this bench:

| Corner | Samples run | DNL worst (sample) | DNL mean, sigma | INL worst (sample) | INL mean, sigma | settle_lsb worst | CPU s a sample |
|---|---|---|---|---|---|---|---|
| tt | 30 of 30 | 0.148 (15) | 0.064, 0.030 | 0.104 (3) | 0.066, 0.018 | 0.0005 | 65 |
| slow | 24 of 30 | 0.157 (15) | 0.067, 0.033 | 0.108 (3) | 0.072, 0.018 | 0.0003 | 70 |
| fast | 29 of 30 | 0.136 (15) | 0.060, 0.028 | 0.111 (24) | 0.062, 0.021 | 0.0007 | 65 |

Samples 1, 16, 22, 24, 28 and 30 at slow and sample 30 at fast stopped with "timestep too
small" (see below), so the dnl and inl rows are not measured there. The figures above are over
the samples that ran. Sample 25 at fast ran.

## Stopped samples

Every stop falls within a few ns after a code edge, in either phase's staircase, and the
message names node irefa. With `set ngdebug` ngspice reports "non-convergence, node irefa is
nan" from the first failed attempt on, and after the stop every device's operating point reads
nan. One Newton solve across the switching of the drivers, level shifters and dac switches
ends in nan, and ngspice retries the step from that iterate: it does not restore the last
accepted solution, and the PSP devices (OSDI) evaluate at the previous iterate, with no
predictor. Every retry fails until the step is below its minimum. The node named is only the
first one that the convergence test reads.

The changes below were each run on the samples that stopped, or on all 30, on commit 89d17ea.
None gave every sample at every corner:

| Change | Stops |
|---|---|
| none (2 ns edges, second order) | tt 0 of 30, slow 6 of 30, fast 1 of 30 |
| 20 ps edges, first order (`maxord=1`) | tt 30 of 30, slow 0 of 30, fast 0 of 30 |
| 20 ps edges, second order | tt 0 of 30, slow 4 of 30, fast 27 of 30 |
| 2 ns edges, first order, anodic staircase only | slow 2 of the 9 run |
| reflected Gray code order, first order | slow 15 of 30 |
| first order, corners on a node of their own 100 ns and 50 ns ahead of each edge | 1 of the 7 that had stopped |
| first order, such corners 4, 8 and 16 ns after each edge, anodic staircase only | slow 4 of 30 |
| `cshunt` of 1 fF, 100 fF or 1 pF on every node, second order, anodic staircase only | slow 3, 1 and 2 of 30 |
| truncation check on, first or second order | slow sample 30 still stops at 90.24 us |

The figures of the samples that ran do not depend on these choices: with 20 ps edges and first
order they moved by at most 0.00003 LSB at slow and fast. The bench keeps 2 ns edges and
second order, the best record of the table, and the stops stay open.

## Failures met on the way

| Failure | Cause | Fix |
|---|---|---|
| Both phases at each code in one transient stopped with "timestep too small" at tt, 0.16 us after the phase change at code 61 | A stop of the same kind, in a Newton solve across a phase change at steps of tens of ns | Each phase has its own transient, so no phase changes inside one. |
| Code 0 inside the transient stopped the run, and where it did not, read high | From code 0 the lines start off, and waking them at 1 to 20 us steps stopped the run at tt and fast. Going down to code 0, the lines drain through leakage only: 84 nA still flowed 100 us after the change (0.008 LSB). | Code 0 is an operating point in each phase. |
| The settle figure read 1e-6 LSB where the current still moved by 0.1 LSB | It compared the two last points before the next code reached the channel, which both lie inside the next input edge. | The change is taken between the reading and the last point before it. |
| Holds of 10 us + 160 us / code left cathodic code 15 0.0036 LSB from its operating point at tt, and the settle check stopped the run (0.012 LSB over the last step) | The cathodic current settles through two gate lines in series, which a last step of a few us does not cover at mid codes. | 40 us + 320 us / code; the last step then moves no code by more than 0.0008 LSB in any sample. |
| The committed staircase with every hold made 8 times longer stopped with "timestep too small" at tt (1.0 ms) and slow (1.07 ms) | A stop of the same kind, in the cathodic staircase | Not used as a reference; the operating points above are. |
