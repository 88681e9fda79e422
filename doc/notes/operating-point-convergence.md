# Convergence of the operating points

ngspice finds an operating point by Newton from its starting values, then by gmin stepping
and source stepping, and last by a transient from zero (optran). signoff notes a run whose log
says "Transient op finished", because such a point can leave a level-shifter latch or a
floating node part-way.

## Runs

Each deck as signoff writes it was run up to its first time point (the transient's own
operating point), and the linearity bench as a whole, on the tree of commit 45511f4 with the
drawn dac, sink_core and aux_n. Every operating point converged by dynamic gmin stepping and
none by the transient:

| Bench | tt | slow | fast |
|---|---|---|---|
| channel | 2564 | 1202 | 2092 |
| channel_code1 | 2564 | 1202 | 2092 |
| shorting, code 0 as it was then | 2564 | 1201 | 2092 |
| linearity, four operating points | 4 of 4 | 4 of 4 | 4 of 4 |

The figures are Newton iterations of the operating point. The shorting bench at code 63 on
commit 89d17ea, and the 30-sample linearity runs there, converged by gmin stepping as well.

With the schematic cells (`--schematic`) the channel bench still falls back at the slow
corner: dynamic gmin stepping, true gmin stepping and source stepping all fail. On commit
3de28ce, before the drawn cells and the level-shifter keepers, channel and shorting fell back
at slow in the same way.

## Nodesets

Nodesets of every level shifter's latch (x and xb) from the logic inputs at time zero were
tried on the decks above. Where the operating point converged anyway they changed its cost by
-24 % to +120 % (1202 to 2646 iterations for shorting at slow), and on the schematic channel
at slow, and on commit 3de28ce, they did not remove the fallback. A nodeset on every node,
copied from the fallback's own result, let Newton converge at once; the nodes of the bias, of
the level shifters, of the dac, of the sink or of the source alone did not. The difficulty is
spread over the analog nodes, not held by the latches, so no bench carries nodesets written
by hand. The stability bench solves each state's point once and then uses that same point,
on every node, as the nodesets of the ac runs that follow from it (stability-bench.md), which
is the one case in which nodesets converge at once.

## Defined start from zero supplies

With the sink core's fingers joined (commit a00f842), the linearity bench's operating point at
code 0 failed outright at slow: dynamic and true gmin stepping, source stepping and the
transient fallback all stopped, every node nan, the message naming node irefa. Nodesets of
the bias nodes, and of the bias and every latch together, did not help. The `.ci/run` on
that commit also noted the fallback for channel and channel_code1.

The linearity, channel and channel_code1 benches now start every transient from zero
supplies: vdd and vddl rise from 0 in 1 us, the return and the linearity bench's output
follow vdd/2 through voltage-controlled sources, and the reference (benches/reference.inc)
gives 5 uA as long as vdd stands more than about 0.4 V above its node and falls to zero as
the node nears vdd. The operating point at time zero has every node at 0 V and converges at
once; the level shifters take their state from the logic inputs as vddl rises, and the bias
starts through its own start-up device (bias-startup.md). The sequencer's reset is released
at 3.2 us, after the power-up.

Two things were needed on the way:

| Failure | Cause | Fix |
|---|---|---|
| The power-up stopped with "timestep too small" at node irefa, 1.6 to 2.0 us after time zero, at tt, slow and fast, with the truncation-error check on or off | The bias starts about 1 us after the supplies, and a time step across that regenerative edge gives a Newton iterate that ends in nan (the same kind of stop as in linearity-staircase.md) | 1 pF on the reference line in benches/reference.inc, and in the linearity bench, whose truncation check is off, a source with corners every 20 ns through the first 3 us. Corners every 50 ns still stopped one of the four transients at slow. |
| An ideal 5 uA source into the reference node drives it far above vdd in a Newton iterate where the reference device is off | The node has 1 Gohm and the current source only | The bench reference's current falls to zero as its node nears vdd (a tanh of the headroom); with at least 1.4 V of headroom, as in every bench once powered, it is 5 uA to 1e-12. |

`signoff sim signoff/mimsy.toml B --corner C` on commit e95ef94, for B in linearity, channel
and channel_code1 and C in tt, slow and fast: every run finished without the note on the
transient fallback. The shorting bench, with constant supplies, converges by gmin stepping and
has no such note either. Figures of the channel benches moved by at most 0.05 % of charge
(charge_code1 0.14 to 0.19 % at tt); the linearity comparison is in linearity-staircase.md.

## Plain testbench from dc supplies

A testbench with dc supplies from time zero, a plain 5 uA source into iref and the electrode
on out is how the channel is first tried. Its operating point is the idle channel at whatever
code the inputs hold, and a sequencer in d_cosim holds code 0 there, since its outputs are low
before the first event. benches/plain_op.sp takes that point at codes 0, 1, 21 and 63 with
ngspice's transient fallback turned off (`optran 1 1 1 0 1u 0`), so that a point that does not
converge stops the run.

Before the fix, on the tree of commit 08a6096 with the drawn cells extracted, codes 1, 21 and
63 converged by dynamic gmin stepping at tt, slow, fast and the eight crossings of
benches/crossings.toml, while code 0 failed by every method at slow and at ss_cold_36 (ss,
3.6 V, -20 C): dynamic gmin, true gmin and source stepping. A copy of the channel bench's deck
at ss_cold_36 with dc supplies, the plain source and the sequencer failed in the same way, and
its operating point had every code input at 0 V.

The part without a well-defined dc state was found on copies of the failing deck at tt, with
a trial keep-alive of 0.45 nA from the bias on the DAC line, since removed, with which code 0
failed at tt as well (each row one change, code 0):

| Change | Operating point |
|---|---|
| none | fails |
| sink output, source output or shorting switch cut from out | fails |
| sink_return or source_return removed | fails |
| the whole sink removed, its input line loaded by 100 kOhm | fails |
| DAC removed | fails |
| level shifters replaced by ideal levels | fails |
| the whole source removed, idac loaded by 100 kOhm | converges |
| source turnaround amplifier replaced by a fixed gate voltage | fails |
| source output amplifier replaced by a fixed gate voltage | fails |
| source input amplifier replaced by a fixed gate voltage | converges |

At code 0 the DAC takes no current from the source's input side, so the loop that regulates
xin through the input cascode XMinc has no gain, and xin and the gate line pin are held by
leakage alone. An ideal current out of idac made the point converge at slow from 100 pA up,
but at tt it failed at 0.45 nA and 2 nA and converged at 0.2, 1, 3 and 5 to 100 nA, so a small
standing current is not a defined state. A nodeset of every node from a converged point did
not help either.

The fix is cells/keepalive.sp. A ratioed NOR of the code bits (six NMOS on c0 to c5 against a
0.1 uA PMOS load on vpb) raises a node only at code 0, and that node switches a long NMOS on
vnb, which draws about 10 nA, onto idac. At code 0 the input side then runs at a current that
its loop can regulate; at every other code the switch is off and the current source sits at
vss. A first version put six switches in series, one on each inverted bit, and the nodes
between two open switches floated: the tt linearity staircase then stopped at 1.545 ms in both
phases, as in linearity-staircase.md, and ran through with the chain left out. Every node of
the NOR is held by a device that conducts.

Operating points with the keep-alive in copies of the plain bench's decks of commit 7df4b6f
(tt, slow, fast): the switch carries 8.0, 6.7 and 9.5 nA at code 0, and 0.1 pA, 0.1 fA and
25 pA at code 1, at most 0.005 % of code 1. `signoff sim signoff/mimsy.toml plain_op --corner
tt,slow,fast` and `signoff sim benches/crossings.toml plain_op` at the eight crossings, on
commit daa260a with every drawn cell extracted, converge at every code by dynamic gmin
stepping, and the row idle_leakage reads at most 6.24 nA (fast and ff_wcs). With a phase
enabled at code 0 the output carries 20 times the keep-alive, about 0.02 LSB; the sequencer
never starts a pulse at code 0. The same deck with the sequencer in the loop at ss_cold_36
converges by dynamic gmin stepping (commit 65ab9d6, with the first version).

The keep-alive has since grown to about 1 uA, with the phase enables cleared at code 0, so
that the input loops keep their margin there (code-zero.md). plain_op converges at every code
and corner with it, and idle_leakage reads the same figures (0.027, 0.003 and 6.24 nA at tt,
slow and fast, `signoff sim signoff/mimsy.toml plain_op --corner tt,slow,fast` on commit
a90f5f8).

## An open lead

A testbench can leave out open while the channel is idle, for example with a switch between
out and the electrode that is open from time zero (a lead fault). Out then has no dc path but
the outputs' own leakage: the sink's regulated cascode and the source's are both off, with
their gates at the off rails, and the shorting switch is open. The sink's node between its two
output cascodes (mid) follows out through the plain cascode, which is on. Every other node of
the channel has a state of its own.

The open-lead case of the design review's DR-30 (dc supplies, the sequencer in d_cosim, a 100 Gohm switch in
series with the electrode, the transient fallback off) converged at slow and fast and failed
at tt by every method on the cells of commit 390b87a. On commit a90f5f8 the same deck converges
at tt, slow and fast, with out at 3.24, 1.24 and 3.59 V: where the source's and the sink's
leakages meet, and the sequencer at time zero holds code 0; `make open-lead` on commit fbb98dd
gave the same three levels. A copy of plain_op with the lead
open and no other path on out, at codes 0, 1, 21 and 63, failed at tt at code 1 and converged
at every other code and corner on the same commit, so a point with out held by leakage alone
converges by chance.

Each of these changes made the failing point converge, and each gives out alone a dc path:
1 Gohm from out to ret or to ground, or from the sink's mid node to ground. plain_op therefore
opens the lead at every code (the electrode's 1 kOhm set to 100 Gohm) with 1 Gohm from out to
ret, and every such point converges at tt, slow and fast, with out at 1.675, 1.496 and 3.576 V
(figures open_lead_out_low_v and open_lead_out_high_v, `signoff sim signoff/mimsy.toml plain_op
--corner tt,slow,fast` on commit a90f5f8). At fast the source's leakage of about 1.8 nA holds
out 1.8 V above ret through that resistor.

A bleed of 1 Gohm would take about four million squares of rppd, so the channel has none,
and the datasheet asks a testbench for a dc path on out of 1 Gohm or less.

## Balance bench

The balance bench took each phase's current at code 63 from a dc operating point. In the
`.ci/run` on commit 233de4a, with every sink and source cell drawn and the keep-alive in,
signoff noted that an operating point of the bench converged only by ngspice's transient
fallback, and at slow sample 30 the fallback failed too, so the row had no value there. With
slow sample 20, whose anodic point came from the fallback, the anodic current read 622.986 uA,
against 623.075 uA after 60 us of a transient and 623.076 uA after 200 us.

The bench now runs each phase as a transient from zero supplies, as the linearity bench does,
and reads the current after 60 us, where the slowest phase of slow sample 20 still moves by
0.0006 % up to 200 us. `signoff sim signoff/mimsy.toml balance --corner tt,slow,fast` on
commit 11ae436 with that bench measured all 90 runs in 15.2 CPU minutes, about 10 s a sample,
and agreed with the operating points of that CI run within 0.00013 % of current in every
sample but five slow ones (9, 12, 20, 26 and 29), which differed by about 0.0145 %, slow
sample 20 among them.
