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

The linearity bench was first a DC sweep of 128 operating points. Every code step flips a
level-shifter latch, which Newton can't follow from the previous point, so nearly every
point fell back to gmin stepping (dc-benches.md). The code staircase in a transient costs
about a third of that, and most of its time goes to the logic edges of the 127 code steps
and two phase changes. Its replacement reads operating points at the end of each hold with the
truncation-error check off, which cuts the cost of an edge from about 150 time points to 23
(linearity-staircase.md).

## CI

`.ci/run` on commit 1eb7ecb, on a clean clone with an empty HOME, on this machine's 8 cores:
wall time 12 min 6 s, CPU time 85.9 min, as it printed. The `signoff run` of
signoff/mimsy.toml took 691 s of that wall time. Both are within the 30 minutes on 8 cores
and the 150 CPU minutes of DR-14; on 2 cores the same 85.9 CPU minutes would take about 45
minutes.

By the single runs above, the 83 linearity runs that finish account for about 53 CPU
minutes, balance for about 16, stability for about 11 and channel_code1 for about 6. These
add up to more than the measured total, since the single runs shared the machine with others
and were read on other commits; the linearity bench is still the largest part.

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
