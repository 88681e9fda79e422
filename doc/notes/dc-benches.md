# Static benches: compliance, linearity and balance

The four static benches drive the whole channel (levels/mimsy.sp) from bench sources at its
ports. Code bits and enables reach the channel through sg13g2_buf_2 cells on vddl, the output
is held by a voltage source (vout) whose current is the output current, and ret goes to vdd/2
through 100 ohm with shorting deasserted. The reference, the drivers and the return are the
files benches/reference.inc, drivers.inc and return.inc, which every deck includes (the
electrode decks include electrode.inc, which holds the return as well). The electrode is left out, because its 1 Mohm leak
would add up to about 1.2 uA to the measured current at the sweep ends. The ammeter reads
anodic current as positive and cathodic current as negative.

| Bench | Analysis | Output file | Columns |
|---|---|---|---|
| sink_compliance | dc vout 0.5 to vdd - 0.5, 40 steps | compliance.txt | voltage, current, body_outs, body_outc |
| source_compliance | the same, anodic | compliance.txt | voltage, current |
| linearity | a transient from power-up that steps the code from 63 down to 1 in the cathodic phase and again in the anodic phase, and one from power-up at code 0 (linearity-staircase.md) | linearity_staircase.txt, linearity_zero.txt | time, v(d0) to v(d5), v(cathodic), v(anodic), i(vout) |
| balance | a transient from power-up at code 63, anodic to 30 us, 1 us in idle, then cathodic to 60 us | balance.txt | time, v(d0) to v(d5), v(cathodic), v(anodic), i(vout) |

measure/static.py reads the files in the run folder and prints the figures. It fails on a
missing file or column, a garbled or non-finite row, a sweep that does not cover 0.5 V to
vdd - 0.5 V, a hold with both enables high, a code that is never held or held twice in a phase, a code whose current still
moves by more than 0.01 LSB over the last step of its hold, and a current of the wrong sign
for its phase.

## Body current of the output cascodes

The body current is read from the PSP instance inside the kit's subcircuit, whose OSDI
operating-point variable ibe is the current into the bulk terminal:

    @n.xdut.xsink.xcore.xmouts.nsg13_hv_nmos[ibe]

The bench prints its negative (current out of the bulk, which impact ionisation makes
positive) as body_ua, and the same for XMoutc as body_outc_ua, both at vdd - 0.5 V. These
names follow the schematic. A laid-out sink renumbers its devices, so the two probes then
need --schematic or the extracted device names.

## Level-shifter latches and DC convergence

An operating point of the channel takes about 2500 Newton iterations through dynamic gmin
stepping (10 s at tt), and nearly every code step of the linearity sweep falls back to gmin
stepping again. The cause is the cross-coupled latch in each level shifter: a code step flips
at least one latch, which is a fold in the DC solution, and Newton from the previous point
does not reach the other branch. The following were tried on codes 28 to 36 and did not
remove the fallback:

| Attempt | Result |
|---|---|
| itl2=500 | still falls back, and spends 500 iterations first |
| code swept in steps of 0.1 or 0.25 with each changing bit ramped linearly | one fallback a code, as before |
| gminsteps=10 (stepped gmin) | fails, then source stepping fails |
| gminsteps=0 (source stepping) | fails after 72000 iterations |
| gminfactor=100 with noopiter | 2261 iterations against 2538 |

A DC sweep of the 128 points took 682 s at tt, so the linearity bench is a transient instead.
The latches then flip as they do in the chip, in a few nanoseconds of simulated time.

## Linearity as a code staircase

The first transient bench stepped the code through both phases in one run with 1 to 16 us
holds. It cost 86 to 100 CPU s a sample with the schematic cells and about 250 s with the
drawn ones, and with the longer mirror devices it no longer settled. It was replaced by
operating points at code 0 and a staircase in each phase, described in
linearity-staircase.md.

## A linearity sample that stopped

In the `.ci/run` on commit 945d4b1, 89 of the 90 linearity runs completed. Sample 25 at the
fast corner stopped with "timestep too small" at 81.7 us, trouble with node vout#branch, in
the anodic staircase. The run was repeated from signoff's deck of commit 945d4b1 with the
sample's mismatch (`.option seed=25` and the kit's mismatch sections). It stops 0.6 ns into
the 2 ns input edge of the step from code 57 to 58, as the drivers of bits 0 and 1 begin to
switch, on the third time step after the edge's corner. The stop did not move with itl4 at 10
or 1000, with the time axis stretched by 1e-5, or with the KLU solver, which names node irefa
in place of vout#branch.

The cause is a Newton solve that ends in nan: ngspice then retries the step from that iterate,
because it does not restore the last accepted solution and the PSP devices (OSDI) evaluate at
the previous iterate, so every retry fails (linearity-staircase.md, "Stopped samples"). With
first-order integration (`.option maxord=1`) the same deck runs past that edge (tried up to
100 us). The bench of linearity-staircase.md runs that sample on commit 945d4b1 (24 CPU s,
DNL 0.111 LSB, INL 0.126 LSB) and on commit 89d17ea, but stops of the same kind remain in
other samples there.

## ngspice control-block results

Every op opens a plot of its own, so values gathered over several analyses are kept in
vectors of the const plot (created before the first analysis, filled by index). wrdata with
wr_singlescale refuses const-plot vectors, because that plot's scale is the constant yes.
Copy them into a new plot and give it a scale first:

    setplot new
    let code = vector(1) + 63
    let anodic = const.ianodic
    setscale code
    wrdata balance.txt anodic
