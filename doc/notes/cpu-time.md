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

The linearity bench was first a DC sweep of 128 operating points. Every code step flips a
level-shifter latch, which Newton can't follow from the previous point, so nearly every
point fell back to gmin stepping (dc-benches.md). The code staircase in a transient costs
about a third of that, and most of its time goes to the logic edges of the 127 code steps
and two phase changes. Its replacement reads operating points at the end of each hold with the
truncation-error check off, which cuts the cost of an edge from about 150 time points to 23
(linearity-staircase.md).

## CI estimate

| Rows | Runs | CPU min |
|---|---|---|
| dnl, inl, dnl_stretch (linearity, 30 samples at 3 corners) | 90 | 300, now about 100 (linearity-staircase.md) |
| balance (30 samples at 3 corners) | 90 | 17 |
| charge_typ, charge (channel, 3 corners) | 3 | 6 |
| charge_code1 (channel_code1, 3 corners) | 3 | 19 |
| phase_margin (stability, 3 corners) | 3 | 11 |
| supply_current, shorting_switch, the two flatness rows | 10 | 3 |
| planted fault on sink_flatness (sink_compliance, 3 corners) | 3 | 0.5 |
| own tests and the sequencer build | | 0.5 |
| total | | about 357 |

On 8 cores that is about 45 minutes if the runs spread evenly. The `.ci/run` on commit
945d4b1 took 61 minutes and 464 CPU minutes, twice the aim of 30 minutes, because with every
core busy a linearity sample took 240 to 340 s. The linearity rows alone take over 300 CPU
minutes against the 18 that the plan assumed (0.2 CPU minutes a sample, about 0.1 s a code
and phase). The plan's CPU line therefore no longer holds, and the linearity bench is the
part to make cheaper.
