# CPU time and the CI estimate

One ngspice run uses one thread. The times below are user CPU seconds of a whole
`signoff sim` (netlisting, ngspice and the post script), read with `time`, on this machine
while other runs shared it.

| Bench | Run | CPU s a run |
|---|---|---|
| channel | `signoff sim signoff/mimsy.toml channel --corner tt` | 105 |
| linearity, DC sweep (replaced) | tt, nominal | 682 |
| linearity, code staircase | tt, nominal, outside signoff from a copy of its run folder | 204 |
| linearity, code staircase | `signoff sim signoff/mimsy.toml linearity --corner tt`, mismatch samples 1 to 3, three at once | about 200 each |
| linearity, code staircase, drawn cells (commit 45511f4) | tt, slow, fast, nominal | 245, 260, 269 |
| linearity, operating points and a staircase in each phase, drawn cells (commit 89d17ea) | `signoff sim signoff/mimsy.toml linearity --corner C -j 6`, 30 samples at tt, slow, fast | 65, 70, 65 |
| channel_code1 | tt, slow, fast | 344, 404, 393 |
| stability | tt | 215 |
| shorting | tt, slow, fast | 21 to 33 |
| balance | tt, slow, fast, nominal | 11 |
| sink_compliance, source_compliance | tt, slow, fast | 8.5 to 9.5 |
| linearity, power-up runs, sink core's fingers joined (commit e95ef94) | `signoff sim signoff/mimsy.toml linearity --corner C --samples 0`, tt, slow, fast | 38, 39, 37 |
| channel, power-up, fingers joined (commit e95ef94) | tt, slow, fast | 54, 52, 48 |
| channel_code1, power-up, fingers joined (commit e95ef94) | tt, slow, fast | 128, 123, 121 |
| startup (commit aea87f0) | tt, slow, fast | 13, 12, 10 |
| stability, every loop in every state at codes 0, 1 and 63, an operating point from zero for each of the 78 ac runs | tt | 547 |
| the same, each state's operating point once and then as nodesets (commit aea5c64, stability-bench.md) | tt; slow and fast together | 212; 384 |

The linearity bench was first a DC sweep of 128 operating points. Every code step flips a
level-shifter latch, which Newton can't follow from the previous point, so nearly every
point fell back to gmin stepping (dc-benches.md). The code staircase in a transient costs
about a third of that, and most of its time goes to the logic edges of the 127 code steps
and two phase changes. Its replacement reads operating points at the end of each hold with the
truncation-error check off, which cuts the cost of an edge from about 150 time points to 23
(linearity-staircase.md).

## CI

`.ci/run` on a clean clone with an empty HOME, on this machine's 8 cores, as it printed:

| Commit | Wall time | CPU time | Verdict |
|---|---|---|---|
| 1eb7ecb | 12 min 6 s | 85.9 min | not recorded here |
| 2abaec2 | 25 min 15 s | 142.2 min | SIGNOFF PASS |
| 298f0a9 | 23 min 46 s | 164.1 min | SIGNOFF PASS |
| aea5c64 | 24 min 46 s | 170.8 min | SIGNOFF PASS |
| fbb98dd | 19 min 43 s | 135.3 min | SIGNOFF PASS |
| 7819047 (documents only since fbb98dd) | 21 min 35 s | 148.9 min | SIGNOFF PASS |

The limits are 30 minutes on 8 cores and 150 CPU minutes (DR-14); on 2 cores the 135.3 CPU
minutes of commit fbb98dd would take at least 68 minutes. Commit 298f0a9 broke every loop in every
state at codes 0, 1 and 63 (39 cases, 78 ac runs a corner, each with its own operating point)
and ran four power-up transients in each linearity sample. Commit aea5c64 ran one code-0 run
for both phases and the stability bench in two passes (stability-bench.md); commit fbb98dd ran
both phases' staircases in one transient and the balance bench's two phases in one
(linearity-staircase.md, balance-mismatch.md).

The sum of the run times of each bench's runs in the run folders, in minutes (a run's time is
from its deck to its last file, so it counts waiting for a core as well):

| Bench | Runs | 298f0a9 | aea5c64 | fbb98dd | 7819047 |
|---|---|---|---|---|---|
| linearity | 90 | 80.2 | 85.5 | 67.2 | 74.0 |
| balance | 90 | 17.3 | 21.6 | 11.5 | 12.2 |
| stability | 3 | 24.4 | 9.8 | 9.7 | 9.7 |
| model | 3 | 11.7 | 14.3 | 12.2 | 14.8 |
| channel_code1 | 3 | 10.2 | 13.6 | 11.8 | 13.5 |
| channel | 3 | 3.9 | 5.1 | 4.7 | 4.5 |
| model_weights | 3 | 2.9 | 3.2 | 2.9 | 3.4 |
| plain_op | 3 | 2.5 | 3.3 | 2.7 | 3.4 |

The same work does not take the same time on every run: the balance bench, unchanged between
commits 298f0a9 and aea5c64, took 17.3 and 21.6 minutes, and channel_code1 10.2 and 13.6; the
whole CI, with the same benches on fbb98dd and 7819047, took 135.3 and 148.9 CPU minutes. Both
are within the limit, but by 1 % in the second run: the spread between runs is as large as
the margin. One part not yet reduced: channel_code1 writes about 28,000 time points over its
608 us (28,258 to 28,787 in the run on 7819047), 23 for each edge of the 1 MHz sequencer clock
on average, and the clock's pulse source puts a breakpoint at every edge although the channel
sees only the sequencer's outputs; how many of the points those breakpoints cause was not
traced.

## Earlier

| Rows | Runs | CPU min |
|---|---|---|
| dnl, inl, dnl_stretch (linearity, 30 samples at 3 corners) | 90 | 300, then about 100, now about 55 |
| balance (30 samples at 3 corners) | 90 | 17 |
| charge_typ, charge (channel, 3 corners) | 3 | 6 |
| charge_code1 (channel_code1, 3 corners) | 3 | 19 |
| phase_margin (stability, 3 corners) | 3 | 11 |
| supply_current, shorting_switch, the two flatness rows | 10 | 3 |
| planted fault on sink_flatness (sink_compliance, 3 corners) | 3 | 0.5 |
| own tests and the sequencer build | | 0.5 |
| total, estimated before the drawn cells | | about 357 |

The `.ci/run` on commit 945d4b1 took 61 minutes and 464 CPU minutes, because with every core
busy a linearity sample took 240 to 340 s. The `.ci/run` on commit a00f842, with the drawn
cells, took 20 min 44 s and 154.7 CPU minutes, with 31 of the 90 linearity runs stopping
early (its operating point at slow).
