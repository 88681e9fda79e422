# Source supply line

## Design

The drawn source mirror (layout/source_core.tcl) has 184 fingers of 21/2.4 um in four rows
of 46, with a dummy at each end of every row. Each row holds one input pair, one turnaround
pair and twenty output pairs, each pair sharing its drain contact. The input pair sits at
drain contact 14 in rows 0 and 2 and at 32 in rows 1 and 3, and the turnaround pair takes
the other position, so both devices have their centroid at the array's centre. Every active
finger carries the same current, 630 uA / 160 = 3.94 uA, since the input, turnaround and
output fingers are equal and each device is regulated to the same drain voltage.

Each source contact reaches the vdd port through the same kind of path:

| Part | Drawn | Sheet or cut resistance (typical) |
|---|---|---|
| contact strip | Metal1, 0.26 um wide, 20.7 um long | 110 mohm/sq |
| Via1 along the contact | 50 cuts | 9 ohm a cut |
| source strip | Metal2, 2.0 um wide, 20.7 um long | 88 mohm/sq |
| Via2 onto the row's bus | 72 cuts | 9 ohm a cut |
| row bus | Metal3, 8.9 um wide, 130 um long | 88 mohm/sq |
| Via3 onto the spine | 378 cuts a row, over the centre 10 um of the bus | 9 ohm a cut |
| spine | Metal4, 10 um wide, across the four rows at the array's centre | 88 mohm/sq |

Sheet and cut resistances are those of the kit's Magic extraction deck
($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech), whose high corner gives
135 mohm/sq for Metal1, 103 mohm/sq for Metal2 to Metal4 and 20 ohm a cut. The cut counts
were read from build/layout/source_core.gds. The vdd port is the spine's midpoint, between
rows 1 and 2, and it is the one point at which the source line leaves the cell. The well
ties join the spine at their own vias. They carry no current during a phase, and XMoff, the
only other device on vdd, conducts only while the output is disabled.

## Why it matters

Wire resistance is not extracted, so the simulated netlist cannot show this error. The
input, turnaround and output devices share the gate line pin, so the anodic current against
the cathodic one moves with the difference between the mean source potentials of the output
and the turnaround, since the cathodic current passes the turnaround. At gm/Id of 13 /V, 1 ohm x 630 uA between them moves the balance by about
0.8 % (DR-20). The input device sets the gate for both, so its potential enters each ratio
alike. The difference between any two paths, referred to 630 uA, must be at most 0.05 ohm.

## Figures

The line was worked as a network of the drawn geometry. Each source strip (Metal1 and
Metal2 in parallel) takes its fingers' current uniformly along the contact and gives it
uniformly to the bus over the bus's height, through the Via1 and Via2 cuts. Each bus is
held at the spine's potential over the spine's 10 um and carries the current of every
source contact beyond a point towards the spine. The spine carries each row's 44 fingers
from the row's Via3 array to the port. Interior source contacts carry two fingers and the
contacts at the row ends one, since the dummies carry none.

| Path | Current | Mean source drop from the port | Resistance at its own current | Referred to 630 uA |
|---|---|---|---|---|
| XMout, typical | 630 uA | 75.59 uV | 0.1200 ohm | 0.1200 ohm |
| XMin, typical | 31.5 uA | 74.98 uV | 2.380 ohm | 0.1190 ohm |
| XMturn, typical | 31.5 uA | 74.98 uV | 2.380 ohm | 0.1190 ohm |
| XMout, high corner | 630 uA | 95.27 uV | 0.1512 ohm | 0.1512 ohm |
| XMin, high corner | 31.5 uA | 94.63 uV | 3.004 ohm | 0.1502 ohm |
| XMturn, high corner | 31.5 uA | 94.63 uV | 3.004 ohm | 0.1502 ohm |

The output's mean source drop is 0.61 uV (0.64 uV at the high corner) larger than the
input's and the turnaround's, a difference of 0.96 mohm (1.02 mohm) against the limit of 0.05 ohm. It
lowers the anodic current by about 0.0008 %. The input and the turnaround sit at mirror
positions about the spine in every row, so their difference is zero to the symmetry of the
drawn metal.

The parts of the mean drop at typical resistance are the spine (73.2 uV at rows 0 and
3, 36.6 uV at rows 1 and 2, 54.9 uV on average), the Via3 array (4.1 uV), the bus (12.9 uV at
the input and turnaround pairs, 22.1 uV at the row ends) and the strip with its cuts (3.06 uV
for an interior contact, 1.53 uV at a row end). The spine and the Via3 array do not enter
the difference, because every row holds the 1:1:20 ratio of fingers on its own. The pairs'
source contacts sit 8 and 10 contacts (22 and 28 um) from the array's centre, on either side
of the point 0.42 of the half row out from the spine where a uniformly fed bus has its mean
drop.

The figures were evaluated from the geometry of commit 7aa6df3 (layout/source_core.tcl). A
1 ohm error here would show in the balance row on the extracted source as 0.8 %, and
`signoff sim signoff/mimsy.toml balance --corner tt --samples 0` on that tree read 0.0009 %
(doc/notes/source-side-layout.md).

## Rule

The source line of the source mirror must keep the input, turnaround and output fingers on
equal paths to one tie point: every row holds the 1:1:20 ratio of fingers, the input and
turnaround pairs sit at mirror positions either side of the spine, near the row's mean
point, and no other current shares the bus, the spine or the tie point. A change to the
rows, the pair positions, the bus or the spine must be worked out again against 0.05 ohm.
