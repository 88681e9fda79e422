# Linearity from operating points and a staircase in each phase

## Design

benches/gen_linearity.py writes benches/linearity.sp. The deck runs two transients, each from
zero supplies:

1. the staircase: the supplies rise in 1 us with code 63 on the inputs and the cathodic phase
   asked for, code 63 is held for 85 us, and the code then steps down to 1, one code change per
   hold. The cathodic phase then ends, and the channel idles for 20 us: code 1 for 10 us, then
   code 63 for 10 us, so that the phase change is break before make and the code change falls
   in no phase. The anodic phase then starts at code 63, held for 85 us, and the code steps down
   to 1 again with the same holds. The run is 8.17 ms long.
2. code 0: the supplies rise in 1 us with code 0 on the inputs and the cathodic phase asked
   for, and the current at 3 us is the channel's current at code 0 in either phase. At code 0
   the channel clears both phase enables (code-zero.md), so the phase asked for reaches no
   output stage, and one run serves both phases.

The phase and the code reach the channel through the sg13g2_buf_2 drivers and the channel's
own level shifters in every run. The bit sources carry the staircase with 2 ns edges; the
drivers' inputs follow them through voltage-controlled sources whose gain the control block
sets to 1 for the staircase and to 0 for code 0, and the phase inputs follow two more
piecewise-linear sources, with 2 ns edges as well. The output is held at vdd/2 through a source that follows
vdd. The operating point at time zero, with every node at 0 V, converges at once
(operating-point-convergence.md).

The transients run with the truncation-error check off (`.option trtol=1e6`). After each edge
the step restarts at about 0.2 ns, doubles until it reaches 20 us, and stays there. Each hold
is 40 us + 320 us / code (45 us at code 63, 360 us at code 1), so every hold ends on steps of
5 to 20 us, far longer than any settling of the lines, and the current at its end is the
operating point of that code to within the Newton tolerance. Through the first 3 us a source
with corners every 20 ns holds the step short, since steps of a microsecond across the bias's
start stop the run (operating-point-convergence.md). One phase's staircase is 4.07 ms long. Commit
ccd6ed7 tried edges of 20 ns: a run at tt took 49.9 CPU s in place of 57.9 s, with DNL and INL
unchanged to four digits (`signoff sim signoff/mimsy.toml linearity --samples 0 --corner tt`),
but in the `.ci/run` on that commit 17 of the 90 mismatch runs stopped on a code edge (tt
sample 1 at 0.773 ms, "Timestep too small" naming node irefa), so the edges are 2 ns again,
as in the table of attempts below. The channel
clears the phases at code 0, so the output carries only its leakage from power-up on, and the
run at code 0 ends at 3 us, with the pace source's last corner: the keep-alive wakes the input
sides some 4 to 20 us after power-up, and steps of microseconds across that wake stopped runs
(code-zero.md). At 3 us the output still carries 15, 49 and 25 nA of its power-up transient at
tt, slow and fast, 0.005 LSB at most, against 2.3 nA at 10 us at tt.

measure/static.py reads the two files. In each it skips the power-up, the rows before one
phase first reaches the channel, and takes each current 20 ns before the next code reaches
the channel, or at the end of the run, and also the change of that current over the last step
of its hold. settle_lsb is the largest such change in LSB, and a change above 0.01 LSB fails
the run. Missing or garbled files, a run in which no phase is enabled, codes never held or held
twice, a hold with both enables high, and currents of the wrong sign fail as well; a hold
in idle, with both enables low, is the gap between the phases and no step. The run at code 0
must hold code 0 in one phase and nothing else, and its current and change stand as code 0 of
both phases. The balance bench reads its one transient (anodic at code 63 to 30 us, 1 us in
idle, cathodic to 60 us) with the same code.

## Cost

User CPU seconds of `signoff sim signoff/mimsy.toml linearity --corner C --samples 0`, read with
`time`, on this machine with the drawn dac, sink_core and aux_n extracted:

| Bench | Tree | tt | slow | fast |
|---|---|---|---|---|
| code staircase through both phases, as committed before | commit 45511f4 | 245 | 260 | 269 |
| operating points at code 0 and 63, a staircase in each phase | commit 45511f4 | 82 | 87 | 76 |
| the same, sink core's fingers joined | commit a00f842 | the operating point at slow stops | | |
| power-up runs as above, sink core's fingers joined | commit e95ef94 | 38 | 39 | 37 |
| the same with every sink and source cell drawn, the code-line loads and the keep-alive | commit 1500726 | 50 | | |

The staircase itself takes about 1500 time points and 3.1 Newton iterations a point; the
power-up through the 20 ns corners takes about 680 points in each run, which was 2700 of
the 5700 points of a sample while each phase had a run of its own at code 0. With one
staircase run for both phases and one run at code 0, a sample takes about 4370 points (3695
and 677 at tt sample 1), against 4995 with a staircase run for each phase (two runs of 2159). The
operating points of the earlier bench took 6300 Newton iterations at code 0 and about 1600
at code 63 in each phase. The joined fingers (one device for each of the sink core's
transistors, channel-benches note in sink-joined-fingers.md) cut the cost of an iteration.

On commit 1500726 ngspice alone takes 41.6 CPU s of that run's 50 s at tt, the rest being
signoff's own extraction and measurement, which a mismatch run shares over its samples. With
the code-line loads left out of a copy of the deck it takes 45.5 s, and with the keep-alive
left out 40.8 s. The bench is therefore about 2 s a sample over the 40 s it was given. The
rest of the rise since commit e95ef94 was not traced to a part; the drawn source side, whose
extracted netlists carry more nodes than its schematics, came in between. In the `.ci/run` on commit 2abaec2
the whole CI took 142.2 CPU minutes. In the `.ci/run` on commit 298f0a9 (SIGNOFF PASS) the
whole CI took 164.1 CPU minutes, of which the 90 linearity runs, then four transients each,
took about 80 (the sum of their run times). One run at code 0 for both phases and then one
staircase run for both phases take out two of the four power-ups (cpu-time.md).

The staircase run with both phases was first run over every sample with
`signoff sim signoff/mimsy.toml linearity --corner tt,slow,fast -j 6` (76.8 CPU minutes, with
the balance bench's 90 runs beside it on the other two cores): all 90 ran through, and against
the runs of the `.ci/run` on commit aea5c64, a staircase run for each phase, every sample's
DNL moved by 2e-7 LSB at most, its INL by 5.5e-6 LSB and its LSB by 0.00001 uA.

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

The power-up bench of today was compared with the same operating points, at nominal, with
the sink core's fingers apart as they were then (a copy of signoff/mimsy.toml naming
build/extracted/sink_core.spice, `signoff sim ... linearity --corner C --samples 0` on the
tree of commit 1eb7ecb) and joined (the same on commit e95ef94, whose bench is the same), in
LSB:

| Corner | Phase | DNL, operating points | DNL, power-up, apart | DNL, power-up, joined | INL, operating points | INL, power-up, apart | INL, power-up, joined |
|---|---|---|---|---|---|---|---|
| tt | anodic | 0.00046 | 0.00046 | 0.00046 | 0.00100 | 0.00101 | 0.00101 |
| tt | cathodic | 0.00047 | 0.00047 | 0.00058 | 0.00106 | 0.00115 | 0.00128 |
| slow | anodic | 0.00053 | 0.00053 | 0.00053 | 0.00057 | 0.00060 | 0.00060 |
| slow | cathodic | 0.00053 | 0.00053 | 0.00054 | 0.00047 | 0.00046 | 0.00062 |
| fast | anodic | 0.00060 | 0.00059 | 0.00059 | 0.00323 | 0.00335 | 0.00335 |
| fast | cathodic | 0.00190 | 0.00071 | 0.00072 | 0.00354 | 0.00429 | 0.00438 |

Every figure lies within 0.0012 LSB of the operating points', against the 0.02 LSB asked.
The operating points ran on the tree of commit 45511f4, before the shorting switch was
widened and before the bench's reference took its present form, which accounts for part of
the difference at fast.

## Mismatch samples

With the 1 pF loads on the code lines, `signoff sim signoff/mimsy.toml linearity --corner
tt,slow,fast -j 3` on commit 75102dd, summed by `python3 doc/mismatch_table.py`
(61.7 CPU minutes of user time for the 90 runs, 41 CPU s a sample, signoff's own work
included, on a machine shared with two other jobs):

| Corner | Samples run | DNL worst (sample) | DNL mean, sigma | INL worst (sample) | INL mean, sigma | settle_lsb worst |
|---|---|---|---|---|---|---|
| tt | 30 of 30 | 0.148 (15) | 0.064, 0.029 | 0.130 (3) | 0.070, 0.021 | 0.0005 |
| slow | 30 of 30 | 0.156 (15) | 0.067, 0.031 | 0.132 (3) | 0.076, 0.023 | 0.0003 |
| fast | 30 of 30 | 0.135 (15) | 0.060, 0.027 | 0.142 (3) | 0.065, 0.022 | 0.0007 |

Every run ends without an ngspice error. The loads are placed last, so every sample keeps its
draw: slow sample 2 and fast samples 1 and 2, run on commit 08a6096 before the change, moved
by at most 8e-7 LSB, and the worst samples and the figures of the 83 runs that ran before
agree with the table below. The six slow samples that had stopped give DNL of 0.032 to 0.122
LSB and INL of 0.042 to 0.087 LSB, and fast sample 28 gives 0.034 LSB of DNL and 0.046 LSB of INL.

The tables below are from before that change.

The `signoff run signoff/mimsy.toml` of `.ci/run` on commit 1eb7ecb (the power-up bench, the
sink core's fingers joined), summed by `python3 doc/mismatch_table.py`:

| Corner | Samples run | DNL worst (sample) | DNL mean, sigma | INL worst (sample) | INL mean, sigma |
|---|---|---|---|---|---|
| tt | 30 of 30 | 0.148 (15) | 0.064, 0.029 | 0.130 (3) | 0.070, 0.021 |
| slow | 24 of 30 | 0.156 (15) | 0.067, 0.032 | 0.132 (3) | 0.077, 0.025 |
| fast | 29 of 30 | 0.135 (15) | 0.061, 0.027 | 0.142 (3) | 0.066, 0.022 |

Samples 1, 23, 24, 26, 27 and 30 at slow and sample 28 at fast stopped with "timestep too
small" a few ns after a code edge (see below), so the dnl and inl rows are not measured there
and stay in signoff/pending. The figures above are over the samples that ran; settle_lsb was at
most 0.0008 LSB in every one.

`signoff sim signoff/mimsy.toml linearity --corner C -j 6` on commit 89d17ea, with the earlier
bench (operating points) and the fingers apart:

| Corner | Samples run | DNL worst (sample) | DNL mean, sigma | INL worst (sample) | INL mean, sigma | settle_lsb worst | CPU s a sample |
|---|---|---|---|---|---|---|---|
| tt | 30 of 30 | 0.148 (15) | 0.064, 0.030 | 0.104 (3) | 0.066, 0.018 | 0.0005 | 65 |
| slow | 24 of 30 | 0.157 (15) | 0.067, 0.033 | 0.108 (3) | 0.072, 0.018 | 0.0003 | 70 |
| fast | 29 of 30 | 0.136 (15) | 0.060, 0.028 | 0.111 (24) | 0.062, 0.021 | 0.0007 | 65 |

Samples 1, 16, 22, 24, 28 and 30 at slow and sample 30 at fast stopped there. The INL of
sample 3 rises from 0.104 to 0.130 LSB at tt with the fingers joined, because the kit then
draws one length and width for each joined device where it drew one for each finger
(sink-joined-fingers.md).

## Stopped samples

Seven of the 90 runs (slow samples 1, 23, 24, 26, 27 and 30, fast sample 28) used to stop
with "timestep too small" a few ns after a code edge. The stop was a Newton solve that ran the
six code lines between the level shifters and the dac (c0 to c5, c0b to c5b) to tens of
volts, and on to nan, on the step that takes the latches' flip. Each line carried only the
gates of its two steering switches (about 20 to 60 fF), and the PSP models run through OSDI
with no limiting of the Newton update, so the first iterate on such a line is the current
error over a conductance of C/h and a few output conductances, which on a step of 0.5 to
1.3 ns is tens of volts. The wild iterate then spreads through the switches into the dac's
cascode drains, idac and the bias, and the message names only the first node in nan (irefa,
xbias.pm_s). ngspice retries from the nan iterate, so every retry fails.

The fix is a 1 pF cap_cmim from each code line to vss in levels/mimsy.sp, placed after every
other instance of the level so that every device keeps its mismatch draw. The enables are
untouched (the level shifter cell is unchanged), so their edges do not move. The code changes
only between pulses, so the slower gate edges of the steering switches (the shifters' output
inverters were sized for about 1 pF) cost nothing in a pulse. The caps take 12 x 26 um x 26 um.

### Bisection

Each step below ran on a copy of the run folder of slow sample 1 from
`signoff sim signoff/mimsy.toml linearity --corner slow --samples 2` on commit 08a6096 (the
sample number is the `.option seed`, and does not depend on the number of samples asked for).
The copy runs the cathodic staircase alone, which stops at the same time as the whole deck.
Other samples are the same copy with another seed. Blocks were replaced in the copy only, with
their instances kept and their outputs on open nodes, so that every device keeps its mismatch
draw (the dac's current at code 63 agrees with the deck's to 1e-9).

| Step | Change in the copy | Result |
|---|---|---|
| 1 | none, seeds 1, 23, 24, 26 and 30 | stop at 2.80778, 0.772897, 0.22082, 1.95807 and 1.15191 ms as in CI; seed 27 stops in its anodic staircase only |
| 2 | none, seeds 1 to 30 | 5 of 30 stop (1, 23, 24, 26, 30) |
| 3 | bias lines and iref from ideal sources | seed 1 runs |
| 4 | idac held by an ideal source, the source's input fed 100 uA | seed 1 stops at 3.71305 ms (code 2 to 1), naming xbias.pm_s |
| 5 | the six code shifters off the dac, its gates driven by ideal complementary edges through 500 ohm and 1 pF | 1 of 30 stops (seed 5, 0.130241 ms) |
| 6 | as 5, the rising edge 0.3 to 0.7 ns ahead of the falling one (break before make, as the shifter does) | seed 1 runs |
| 7 | as 5, the falling edge ahead (make before break) | seed 1 runs |
| 8 | shifter outputs taken as buffers of the latch nodes, so that the falling edge leads (make before break, 4 more devices a shifter, so new draws) | 3 of 30 stop (1 and 2 at 0.403091 ms, 21 at 1.15191 ms) |
| 9 | 1 pF from each steering node sN to vdd | 1 of 5 stops (seed 24 at 1.15191 ms) |
| 10 | junctions of the dac's switches removed (as = ad = 0) | 2 of 5 stop, at other edges |
| 11 | junctions of the shifters' devices removed | 2 of 5 stop, at other edges |
| 12 | 5 kohm between each shifter output and its code line | 4 of 30 stop (1, 8, 24, 27) |
| 13 | 250 fF from each code line to ground | 1 of 15 stops (seed 1, 3.04905 ms) |
| 14 | 1 pF from each code line to ground | 0 of 30 stop in the cathodic staircase, 0 of 15 in the anodic |

Steps 1 to 7 place the stop in the shifters' drive of the dac: the bias and the source's input
side can be replaced and the stop stays (step 4), while ideal drive of the dac's gates removes
it whatever the order of the two edges. The lead of the rising edge is there: at 2.80778 ms
c0 rises from 0.02 to 2.83 V on one 0.6 ns step while c0b is still at 3.0 V, both switches of
bit 0 are off, and s0 is kicked to 3.45 V, 0.45 V above vdd. Every edge that turns a bit on
does the same (bits 0 to 4 rise 0.37 to 0.45 V above vdd, bit 5 by 2 mV). But make before
break in the shifter (step 8) leaves the stops, so the floating node is not the cause.

To find the node, the kit's PSP 103 source was compiled with OpenVAF (generic target) with
one added print of any evaluation whose terminal voltages exceed 30 V, and loaded in place of
the kit's psp103.osdi in the copy only. Every code edge gives such iterates (the most, 5210,
at 2.80778 ms in sample 1), and on the stopping step of sample 24 (0.22082 ms) the first ones
are c0 at -45 V (the gate of bit 0's off switch and the output of xls0's inverter) and s0, then
c0 at -46 kV. In the make-before-break shifter of step 8, the first are c0b to c2b and idac.
The node that runs away is the code line. The print changes the numerics (sample 1 ran through
with a second form of it), so it served to name nodes only.

Steps 12 to 14 settle it: a resistor between the shifter and the line leaves the stops, a
capacitance on the line removes them once it is near the 1 pF that the output inverters were
sized for. The same mechanism as the bias start (operating-point-convergence.md), which 1 pF on
the reference line removed.

### Step control and solver changes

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

| power-up runs in place of the operating points, sink core's fingers joined (commit 1eb7ecb) | tt 0 of 30, slow 6 of 30, fast 1 of 30 |
| the same with itl4 = 10 or 30 in place of 200, slow samples 1, 23 and 24 | every one stops at the same time as before |
| the same with method=trap, slow samples 1, 23 and 24 | samples 23 and 24 stop in both staircases, sample 1 runs |
| the same with rshunt = 1e9 in place of 1e12, the seven runs that stopped | five of seven stop, three of them at other edges |
| the same with gmin = 1e-9 in place of 1e-11, the seven runs | all seven stop at the same edges and times |
| the same with corners 1 us, 100 ns and 10 ns ahead of every edge, so that the step shrinks before it, the seven runs | all seven stop, six at the same edges and times |
| the same with 50 ns edges, the seven runs | six of seven stop, at other edges |
| the same with 20 ns edges, all 90 runs (`signoff sim signoff/mimsy.toml linearity --corner tt,slow,fast -j 8`) | the seven all run, but tt 20 of 30, slow 1 of 30 and fast 7 of 30 stop |
| the KLU solver (`.option klu`) in place of the default Sparse 1.3, slow sample 1 from the run folder of the `.ci/run` on commit 79d652a | stops at 1.958 ms in place of 2.808 ms, again naming node irefa |

On the copies of the `.ci/run` of commit 1eb7ecb, each stop lies within 5 ns of a code edge,
and most within 0.3 ns of its start, on the first step into the edge: 60 to 59, 52 to 51, 48
to 47, 40 to 39, 36 to 35, 32 to 31, 24 to 23 and 10 to 9 among them, mostly edges where
several bits change at once. A change of gmin or of the steps ahead of the edge leaves the
stop where it was, which points to a model that evaluates to nan at that bias rather than
to the step control.

As a diagnosis only, the bias's two rppd resistors (r3_cmc through OSDI) were made linear
resistors of about the same value in copies of the run folders of slow samples 1, 23, 26, 27
and 30: four of them ran through, and sample 1 stopped at another edge (1.40 ms in place of
2.81 ms, naming node xdut.cath). The same change on all 90 runs (a copy of the cells with
the two resistors linear, `signoff sim` of a copy of signoff/mimsy.toml naming it) left 1 of
30 stopped at tt, 5 at slow and 3 at fast: the rppd model is not the one source of the nan,
and the stops follow the exact path of the steps: a copy of sample 24's deck cut to a 300 us
cathodic staircase ran past the edge at 220.8 us where the whole deck stops, while the whole
deck with the longest step set to 10 us or 5 us in place of 20 us stopped at that same edge.

The figures of the samples that ran do not depend on these choices: with 20 ps edges and first
order they moved by at most 0.00003 LSB at slow and fast. The bench keeps 2 ns edges and
second order.

## Failures met on the way

| Failure | Cause | Fix |
|---|---|---|
| Both phases at each code in one transient stopped with "timestep too small" at tt, 0.16 us after the phase change at code 61 | A stop of the same kind, in a Newton solve across a phase change at steps of tens of ns | Each phase had its own transient, so that no phase changed inside one. The staircase run now changes phase once, at code 1 and through 20 us in idle, and all 90 runs of the mismatch bench ran through it (above). |
| Code 0 inside the transient stopped the run, and where it did not, read high | From code 0 the lines start off, and waking them at 1 to 20 us steps stopped the run at tt and fast. Going down to code 0, the lines drain through leakage only: 84 nA still flowed 100 us after the change (0.008 LSB). | Code 0 is an operating point in each phase. |
| Code 0 held for 3 us from power-up at the start of each staircase, then the edge to code 63 (a copy of the deck, `signoff sim signoff/mimsy.toml linearity --corner tt,slow,fast --samples 0`) | tt stopped at 3.166 us and fast at 3.33 us, "Timestep too small" naming node irefa: the edge from code 0 wakes the lines at once, as in the row above | One run at code 0 of its own, serving both phases. |
| Code 0 held for 360 us after code 1 at the end of each staircase (the same command) | tt stopped at the edge from code 1 to 0 (4.073 ms, irefa) in both phases; slow and fast ran | As above. |
| The pace source's corners every 100 ns in place of 20 ns up to 1.1 us, while the supplies rise (`signoff sim signoff/mimsy.toml linearity --corner tt,slow,fast -j 8`, 90 runs) | slow sample 15 stopped in its run at code 0 at 0.538 us, naming irefa; 71.8 CPU minutes for the 90 runs | The corners stay every 20 ns through the first 3 us. |
| The settle figure read 1e-6 LSB where the current still moved by 0.1 LSB | It compared the two last points before the next code reached the channel, which both lie inside the next input edge. | The change is taken between the reading and the last point before it. |
| Holds of 10 us + 160 us / code left cathodic code 15 0.0036 LSB from its operating point at tt, and the settle check stopped the run (0.012 LSB over the last step) | The cathodic current settles through two gate lines in series, which a last step of a few us does not cover at mid codes. | 40 us + 320 us / code; the last step then moves no code by more than 0.0008 LSB in any sample. |
| The committed staircase with every hold made 8 times longer stopped with "timestep too small" at tt (1.0 ms) and slow (1.07 ms) | A stop of the same kind, in the cathodic staircase | Not used as a reference; the operating points above are. |
