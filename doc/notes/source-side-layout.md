# Drawn source side and returns

aux_p, sink_return, source_return and source_core are drawn by Magic scripts in layout/, in
the manner of the sink core and aux_n (layout/draw.tcl holds the shared procedures). Each
script keeps its sizes in one block at the top, so that a resize of the kick capacitor, the
enable devices or a return's dummy is an edit of a number there and in the cell's schematic.
The channel benches simulate all four from their extracted netlists, the source core and
the returns with their parallel fingers joined by layout/merge.py.

## aux_p

aux_p is the mirror image of aux_n. The PMOS current mirror (XMmr, XMmx) is one row A B B A
with the tail source XMt (two fingers) beside it, in one n-well tied to vdd along its lower
edge. The input pair (XMix, XMir, two fingers of 8/1 um each, A B B A) has its body on tail,
so it sits in an n-well of its own, 2.3 um from the vdd well, with a well tie on its left
joined to tail. The NMOS cascodes (side by side), the folded-cascode sinks and the level-shift
sinks (each pair A B B A) are three rows above, with substrate ties between them. The two
NMOS followers, whose drains are vdd, sit at the upper left on a Metal2 line that reaches
vdd by its own Metal3 column. The compensation cap_cmim lies under the rows with its bottom
plate on the vdd tie. The schematic now gives the finger count (ng=2) of every device drawn
in two fingers.

## Returns

Both returns are drawn by one procedure (layout/return.tcl). The dummy is drawn in the
fingers of the output device whose charge it returns, with the same width, length and
orientation: 57 fingers of 19.25/5.6 um in the sink return, 62 fingers of 21/2.4 um in the
source return, in rows of 17, so the last row holds 6 and 11 fingers. Every contact is chan, so the rows need no end dummies. Each
contact comes down to a Metal2 line under its row, the lines meet in a Metal2 collector at
the left, and the gates leave on the right to the gate-line port. XMon and XMoff sit under
the dummy with chan on their outer contacts, so their finger counts must be even. Ties run
between all rows (substrate ties in the sink return, well ties in the source return, which
lies in one n-well).

## Source core

The mirror is four rows of 46 fingers of 21/2.4 um: a dummy at each end, then 22 drain
pairs. Each row holds one input pair, one turnaround pair and twenty output pairs, so every
row carries the 1:1:20 ratio, and the input and turnaround pairs swap sides from row to row
(drain contacts 14 and 32), which puts the centroid of each device at the array's centre.
The dummies have gate and both contacts on vdd. The source line and its worked resistance
are in source-supply-line.md. The drains reach Metal2 only under their own bus: the output
drains under a Metal3 xout bus in each row, led to a collector at the right, and the input
and turnaround drains through pads to Metal4 columns joined over Metal5 and led to their
cascodes at the left.

The input and turnaround cascodes (four fingers of 20/0.5 um each) sit at the left of rows
0 and 3. The output cascode (40 fingers of 25/0.5 um) sits at the right of the xout
collector. The enable devices follow it: XMsp and XMoff inside the n-well, then XMsn outside
it with its own substrate tie and the vss port, and the kick capacitor (16 x 16 um) beyond,
with its bottom plate on anodb and its top plate on gout. The drain kick XCdrain (24 x 24 um)
is placed above the output cascode, clear of its out and xout buses. Its top plate is tied
to the xout collector, which lies 3 um to its left, by a via stack and about 10 um of
TopMetal1, so that xout gains little wiring. Its bottom plate is joined to the kick's
bottom plate (anodb) by a Metal5 strap.

The schematic gave the output device as 80 fingers of 42 um. A 42 um PMOS finger cannot meet
the kit's LU.a rule (every part of P+ active in an n-well within 20 um of a well tie): the
middle of the finger lies 21 um from its ends, and a tie beyond the end adds about 1.4 um.
The first source return, drawn with 42 um fingers, failed LU.a in drc. The mirror devices are
therefore drawn in 21 um fingers, and the schematics carry the counts that are drawn
(XMout ng=160, XMin and XMturn ng=8, the cascodes ng=4, the source return's dummy ng=62).
Total widths, lengths and areas are unchanged.

## Joined fingers

Magic extracts the source core as 237 MOS instances, the sink return as 63 and the source
return as 66. layout/merge.py
joins them as it joins the sink core (sink-joined-fingers.md): 10 devices in the source core
(the dummies among them) and 3 in each return. layout/layout.mk writes
build/extracted/CELL_merged.spice for each cell in MERGED_CELLS, and signoff/mimsy.toml names
those files. The single length and width draw of a joined device makes the balance row read
worse than the fingers would, never better.

## Figures

Sign-off of the drawn cells, `signoff run signoff/mimsy_core.toml -j 3` on the tree of
commit a8b5f4d, ended in SIGNOFF PASS: drc, lvs and pex pass on all seven cells, and every
cell's own row is met at tt, slow and fast.

| Cell | Area | Wiring capacitance | Row | Worst of three corners | Limit |
|---|---|---|---|---|---|
| aux_p | 2143 um2 | 69.6 fF | aux_p_gain, open-loop dc gain | 59.31 dB (fast) | at least 40 dB |
| sink_return | 11998 um2 | 777.6 fF | sink_return_settle | 1.94 ns (fast) | at most 10 ns |
| source_return | 6790 um2 | 474.5 fF | source_return_settle | 5.13 ns (slow) | at most 10 ns |
| source_core | 22304 um2 | 2183.9 fF | source_ratio, output over input current | 20.0004 (tt) | 19.9 to 20.1 |

A return's settle time runs from its enable's mid-swing until the dummy's channel is within
10 % of its 0.25 V step to the rail. Its limit is a tenth of the 100 ns in which a phase must
settle within 5 %. layout/rules.py on the new GDS (`make rules`) finds no wide-line spacing
violation, and the farthest N+ area from a substrate tie lies 6.56 um away in aux_p,
11.35 um in sink_return and 7.73 um in source_core (source_return has no N+ area in the
substrate).

## Channel benches on the drawn source side

With all seven drawn cells extracted (the source core and the returns joined), single runs
at tt on the tree of commit 4033bf8 (`signoff sim signoff/mimsy.toml BENCH --corner tt`,
balance with `--samples 0`) gave:

| Row | Figure at tt | Limit |
|---|---|---|
| charge_typ, charge | 0.0541 % | at most 3 % |
| phase_imbalance | 0.00046 % | at most 0.2 % |
| source_flatness | 0.0014 % | at most 0.5 % |
| balance, nominal sample only | 0.00077 % | at most 2 % over 30 samples |
| phase_margin, least of all loops (sink input, code 1) | 56.38 deg | at least 50 deg |

The source loops have at least 70.12 deg (input loop, code 1), the turnaround 71.25 deg and
the source output 86.15 deg. The channel bench took 69 s of user CPU. The balance row over
30 samples and the other corners were not run here.

## Turn-on peak with the drawn drain kick

`signoff sim signoff/mimsy.toml channel --corner tt` on the tree of commit a8b5f4d, with all
seven cells drawn and XCdrain in the source core's layout, gave 0.0611 % charge error,
0.0090 % phase imbalance and a turn-on peak of 16.6 % (anodic, against 4.22 % cathodic), so
turn_on_peak (at most 10 %) is missed. The kicks were sized with the source side simulated
from its schematics (phase-turn-on.md). In the extracted source core xout carries about
0.67 pF of wiring capacitance (311 fF to vdd, 186 fF to pin and 175 fF to out), mostly on
the row buses and the output cascode, and the 0.86 pF drain kick must swing it as well.
XCdrain's own wiring adds only a few fF: the whole cell's wiring capacitance is 15 fF above
that of commit 7aa6df3, which had the 18 um kick and no drain kick.

Copies of that run's deck, with the change listed, give the anodic peak below. The slow and
fast decks are the same deck with the models, temperature and supplies of those corners.

| Change to the deck | tt | slow | fast |
|---|---|---|---|
| none | 16.6 % | 16.0 % | 9.67 % |
| source core from its schematic | 10.4 % | | |
| source core, aux_p and source return from their schematics | 7.35 % | | |
| xout's wiring capacitance to vdd, pin and out left out | 9.42 % | | |
| gout's wiring capacitance left out | 21.6 % | | |
| XCdrain at 27 x 27 um (1.09 pF) | 9.33 % | 9.24 % | 4.46 % |

The drain kick is therefore sized against the drawn xout wiring. It is 29 x 29 um (1.26 pF)
in cells/source_core.sp and in the layout, and `signoff sim signoff/mimsy.toml channel
--corner tt,slow,fast` on commit daa260a gives turn_on_peak 2.9 to 6.7 % (phase-turn-on.md).
At 31 um the generator's capacitor no longer matched the schematic's area in lvs.
