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
spread over the analog nodes, not held by the latches, so the benches carry no nodesets.

## Open

The schematic run of the channel bench at slow still needs the transient fallback. A defined
start for it would ramp vdd, vddl and the reference from zero as the startup bench does,
which moves the sequencer's timing in the channel benches, and has not been done.
