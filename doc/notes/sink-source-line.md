# Sink source line

## Design

The drawn sink mirror (layout/sink_core.tcl) has 168 fingers of 19.25/5.6 um in four rows
of 42, with a dummy at each end of every row. XMin is two adjacent fingers in each row, at
drain contact 12 in rows 0 and 2 and at drain contact 32 in rows 1 and 3, so its centroid is
the array's centre. XMout is the other 160 fingers. Every finger carries the same current,
630 uA / 160 = 3.94 uA, because the input and output fingers are equal.

Each source contact, whether an input finger, an output finger or both use it, reaches the
vss port through the same kind of path:

| Part | Drawn | Sheet or cut resistance (typical) |
|---|---|---|
| contact strip | Metal1, 0.26 um wide, 19.1 um long | 110 mohm/sq |
| Via1 along the contact | 46 cuts | 9 ohm a cut |
| source strip | Metal2, 2.0 um wide, 19.1 um long | 88 mohm/sq |
| Via2 onto the row's bus | 64 cuts | 9 ohm a cut |
| row bus | Metal3, 8.0 um wide, 265 um long | 88 mohm/sq |
| Via3 onto the spine | 336 cuts a row, over the centre 10 um of the bus | 9 ohm a cut |
| spine | Metal4, 10 um wide, across the four rows at the array's centre | 88 mohm/sq |

The vss port is the spine's midpoint, between rows 1 and 2. It is the one point at which
the source line leaves the cell, and all current in the line is source current of the
mirror (the substrate ties join the spine at their own vias and carry none).

## Why it matters

Wire resistance is not extracted, so the simulated netlist cannot show this error. The
output and the input share the gate line nin, so the ratio moves with the difference of
their mean source potentials. At gm/Id of 13 /V an output source that sits 1 ohm x 630 uA
above the input's moves the output current by about 0.8 %. The difference, referred to the
output current, must be at most 0.05 ohm.

## Figures

The path was solved as a resistor network of the drawn geometry (each contact strip and
source strip cut into 47 pieces joined by its Via1 cuts, the bus in 0.5 um pieces, the
spine by row), with the fingers' currents injected along their contacts. Sheet and cut
resistances are those of the kit's Magic extraction deck. The high corner uses 135 mohm/sq
for Metal1, 103 mohm/sq for Metal2 to Metal4 and 20 ohm a cut.

| Path | Current | Mean source potential | Resistance at its own current | Referred to 630 uA |
|---|---|---|---|---|
| XMout, typical | 630 uA | 90.6 uV | 0.144 ohm | 0.144 ohm |
| XMin, typical | 31.5 uA | 94.1 uV | 2.99 ohm | 0.149 ohm |
| XMout, high corner | 630 uA | 113.5 uV | 0.180 ohm | 0.180 ohm |
| XMin, high corner | 31.5 uA | 117.6 uV | 3.73 ohm | 0.187 ohm |

The difference is 5.5 mohm at typical resistance and 6.6 mohm at the high corner, against
the limit of 0.05 ohm. The input sources sit 3.5 uV (4.1 uV) above the output's mean, which
raises the output current by 0.005 %.

The spine's drop (16 uV to 79 uV at the four row junctions) does not enter the difference,
because every row holds two input and forty output fingers and so keeps the 1:20 ratio on
its own. Within a row the bus potential rises from 7 uV beside the spine to 58.7 uV at the
row ends, and the input pair sits 60 um from the spine, near the point whose potential
equals the row's mean. The two fingers at the row ends share a contact with a dummy and so
have half the strip drop of the others (3.3 uV for a shared strip), which lowers the output
mean by 0.08 uV.

## Rule

The source line of the sink mirror must keep the input and output fingers on equal paths to
one tie point: every row holds the 1:20 ratio of fingers, the input fingers sit at equal
distances either side of the spine, and no other current shares the bus, the spine or the
tie point. A change to the array's rows, the input positions, the bus or the spine must be
worked out again against 0.05 ohm.
