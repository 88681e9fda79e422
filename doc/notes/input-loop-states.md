# Input loops outside their own phase

The input-side loops (sinkin, srcin and srcturn) regulate in every state, since the DAC
current flows through the source's input side, the turnaround and the sink's input side
whether or not a phase is on. Each return cell holds its dummy's channel (chan) at the rail in
its own phase and at the input drain level (xin) otherwise, through its off switch XMoff, so
that the dummy's channel charge at the phase edge tracks the code.

## Failing case

With XMoff a plain switch (20 um by 0.45 um in sink_return, 40 um by 0.4 um in
source_return, about 1 kohm), the dummy's junction, overlap and wiring capacitance (about
1.5 pF, its channel not inverted at xin's level) hung on xin in the other phase and while
idle. That node is the source of the input cascode, whose transconductance at code 1 is about
14 uS, so the loop's second pole fell and the sink input loop's crossover went from 8.3 MHz
to 4.0 MHz. The stability bench broke each input loop only in its own phase and did not show
it.

## Fix

XMoff is a weak switch: 0.3 um by 6 um in sink_return and 0.3 um by 2 um in source_return.
Operating points of the two devices alone, at the input drain levels (vrn 0.29 V above vss,
vrp 0.29 V below vdd) with the gate at the far rail, give:

| Corner | NMOS 0.3/6 | PMOS 0.3/2 |
|---|---|---|
| tt, 3.3 V, 27 C | 72 kohm | 73 kohm |
| ss, 3.0 V, -20 C | 70 kohm | 76 kohm |
| ff, 3.6 V, 85 C | 76 kohm | 75 kohm |
| ss, 3.0 V, 85 C | 108 kohm | 107 kohm |
| ff, 3.6 V, -20 C | 49 kohm | 53 kohm |

At the crossover of 4 to 8 MHz the dummy's 1.5 pF is 13 to 27 kohm, so behind 49 kohm or more
the loop sees mostly a small conductance in place of the capacitance. The chan node follows
xin within about 0.1 us (72 kohm by 1.5 pF), far inside the 10 us gap between the phases. The
narrow channel holds about 20 fC (NMOS) and 7 fC (PMOS) against about 100 fC of the former
switches, so the charge that XMoff gives xin as it opens at a phase edge, which the mirror
returns twenty times at the output, is smaller than before. Both returns are redrawn by their
scripts with the off switch as one finger.

## Figures

Least phase margin of each input loop at code 1 and out at vdd/2, from the stability bench
that breaks every loop in every state (`signoff sim signoff/mimsy.toml stability --corner
tt`): before, on the cells of commit 390b87a; after, on commit a90f5f8.

| Loop | Own phase, before / after | Other phase, before / after | Idle, before / after |
|---|---|---|---|
| sinkin | 56.33 / 57.30 deg | 20.96 / 67.24 deg | 20.96 / 67.24 deg |
| srcin | 70.12 / 71.15 deg | 32.24 / 67.44 deg | 32.24 / 67.44 deg |
| srcturn | 71.25 / 71.25 deg | 71.25 / 71.25 deg | 71.25 / 71.25 deg |

The own-phase margins are now the least, because there the dummy sits at the rail and xin
carries the weak switch's drain only.

## Effect on the phase start

With the plain switch, XMon and XMoff both conducted for a few ns at each enable edge while
the level shifter's outputs overlapped, and shorted xin to the rail. The kicks had been sized
with that short in place. The weak switch removes it, so the phase start moved. Before: the
`.ci/run` on commit 2abaec2, whose circuit is that of 390b87a, and for the two phases' peaks at
tt `signoff sim signoff/mimsy.toml channel --corner tt` on 390b87a. After: `signoff sim
signoff/mimsy.toml channel channel_code1 --corner tt,slow,fast` on commit a90f5f8.

| Figure | tt, before / after | slow, before / after | fast, before / after |
|---|---|---|---|
| cathodic peak | 4.22 / 6.62 % | | |
| anodic peak | 6.02 / 7.53 % | | |
| turn_on_peak | 6.0 / 7.53 % | 6.7 / 7.53 % | 2.9 / 5.54 % |
| charge_code1 | 1.17 / 0.43 % | 1.05 / 0.42 % | 1.29 / 0.59 % |

turn_on_peak stays within its 10 %. At code 1 the short had held the input side off for part
of a microsecond at each edge. Without it each phase loses less charge, and the cathodic and
anodic charges at code 1 agree within 0.05 % at tt and slow and within 0.19 % at fast.
