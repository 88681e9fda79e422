# Phase turn-on

## Design

A disabled output has its cascode gate (gout) at the off rail and its auxiliary amplifier cut
off by a transmission gate, so the amplifier output (gamp) saturates at the other rail. The
output device still has its gate on the mirror line, so its drain (xout) sits at the rail and
the device is in deep triode with a full channel. The mirror gate lines stay biased through
every phase change.

At the enable edge the level-shifted enable drives three parts at each output, so that the
output device and its cascode reach their operating point within a few ns and no charge is
drawn from out beyond the phase current:

| Part | Cell | Value | Does |
|---|---|---|---|
| XCkick | sink_core | 0.44 pF | lifts gout from vss to about its on level, together with the charge of the amplifier's 0.25 pF from its rail |
| XCkick | source_core | 0.39 pF | pulls gout from vdd to about its on level |
| XCdrain | sink_core | 1.96 pF | lifts xout from vss to about its regulated level, and gives the output device the charge that its drain takes as it leaves triode |
| XCdrain | source_core | 1.26 pF | the same from vdd |
| XMdummy, XMon, XMoff | sink_return | 0.36 of the output device | a MOS capacitor on the nin line whose channel goes from the input drain level to vss at the edge, taking back the charge that the output device gives its gate |
| XMdummy, XMon, XMoff | source_return | 0.39 of the output device | the same on the pin line |

The amplifier then only trims gout, which it slews at about 2 V/us.

## Measure

The project row turn_on_peak judges the figure turn_on_peak_pct of the channel bench, which
measure/transient.py prints with each phase's parts:

| Figure | Meaning |
|---|---|
| cathodic_peak_pct, anodic_peak_pct | largest current in the first microsecond after the enable's rise, over the settled current, minus one |
| turn_on_peak_pct | the worse of the two |
| cathodic_settled_ua, anodic_settled_ua | settled current, the mean over the phase's second half |
| cathodic_settle_100ns_pct, anodic_settle_100ns_pct | largest deviation from the settled current, from 100 ns after the enable's rise to the phase's end |

The enable's rise is the crossing of the logic input at half swing. A spike of about 10 ns is
resolved only if the record has points close together near the edge, so the measure fails a
phase whose first 10 ns hold a step over 1 ns. In the tt, slow and fast runs below the
simulator takes steps under 1 ns for the first 14 to 16 ns after every edge and under 2 ns up
to 19 to 22 ns, and reaches its 100 ns limit about 660 ns after the edge.

The earlier note on this page reported at most 4.6 % overshoot. Those figures were read
from the supply bench's records with a maximum step of 20 ns, which does not resolve a spike
of 10 ns, so they missed it.

## Cause of the spike

The new measure gives the figures below for the circuit of commit 08a6096 (`signoff sim
signoff/mimsy.toml channel --corner tt,slow` on 08a6096, and `--corner fast` on the same
cells, layout and benches).

| Corner | Peak, cathodic / anodic | Peak current, cathodic / anodic | From 100 ns on, cathodic / anodic |
|---|---|---|---|
| tt | 71.0 / 62.7 % | 1078 / 1025 uA | 1.42 / 1.66 % |
| slow | 63.7 / 50.4 % | 1032 / 948 uA | 1.43 / 2.16 % |
| fast | 81.9 / 49.3 % | 1147 / 941 uA | 1.34 / 0.96 % |

Copies of the tt run deck with the internal nodes saved and ammeters in the output devices'
drains showed how it arises at the cathodic edge.

1. **The gate was driven far past its on level.** The kick of 1.74 pF and the charge of the
   amplifier's compensation capacitor, saturated at 3.24 V, lifted gout to 1.55 V within
   3 ns and to 1.71 V at 20 ns, against 1.08 V when settled. Both cascodes were then in
   triode, so out, mid and xout acted as one node.
2. **xout and the output device's drain were charged from out.** xout starts at vss. Its
   node capacitance and the output device's own drain charge, which the device gives up as it
   goes from triode into saturation, had to come from out within 2 ns. A drain step of the
   output device alone from 0 to 0.44 V, with the gate held by a source, takes 3.4 pC more
   than its DC current. Out fell from 1.65 V to 0.47 V, and the electrode, which
   passes (V(elmid) - V(out)) / 1 kOhm, delivered 1078 uA. The peak is where out is lowest,
   3.7 ns after the edge, when xout and mid no longer move and the extra current flows in the
   output device's drain. The source does the same from vdd.
3. **The gate line's charge** added to it. The line dummy's channel fell to vss with a time
   constant of several ns through its 20 um switch, while the output device gave its charge to
   the line within 2 ns, so nin rose by about 9 mV at 3 ns. Making the
   dummy's switch four times wider alone lowered the peak only from 71 % to 67 %.

The joined netlist of the sink core (sink-joined-fingers.md) adds a part of its own. The kit's
PSP model puts a fixed gate resistance (rgo, 35 ohm for sg13_hv_nmos) in each instance,
whatever its finger count, so the joined output device has 35 ohm in series with its 80 pF
gate (2.8 ns), where the 160 drawn fingers have it once each. After the same drain step the
joined device's current decays to its DC value in about 10 ns and takes 1.2 pC more on the
way, while 160 separate fingers settle with the step. The schematic, with one instance of 160
fingers, has the same tail. The full channel's peak at tt was 1060 uA with the fingers apart
and 1078 uA joined.

## Attempts

Copies of the channel bench's run deck of 08a6096 at tt, with the cell sizes changed as
listed and the sink core's joined netlist edited to match.

| Change | Peak, cathodic / anodic | Result |
|---|---|---|
| none | 71.0 / 62.7 % | |
| dummy switches four times wider | 67.2 / 61.6 % | the line dips first, out still falls to 0.49 V |
| sink kick 1.0 pF, source kick 0.29 pF | 65.6 / 41.9 % | gout lands near 1.1 V, but xout's charge still comes from out |
| sink kick 0.73 pF, source kick 0.18 pF | 0.1 / 4.2 % | the cathodic current is 17 % low 100 ns after the edge |
| drain kicks added, gate kicks smaller, dummies resized | 9.1 / 5.1 % at tt, 17 % cathodic at slow | the first working set |
| the sizes of the table in Design | 4.2 / 2.3 % | chosen |

The gate and drain kicks were sized together, since xout's rise also lifts gout through the
cascode's gate-source capacitance. A larger gate kick helps the fast process at 3.0 V and
85 C, where the on level is lowest and the kick smallest, and a larger drain kick helps the
slow corner. With the sink's drain kick at 1.62 pF and gate kick at 0.34 pF (commit 7c3bbab)
the cathodic current at ff, 3.0 V and 85 C was 11 % low 100 ns after the edge. The dummies
shrank because xout now swings only to its regulated level, so the output device gives its
line less overlap charge than it did with gout overdriven.

## Figures

`signoff sim signoff/mimsy.toml channel --corner tt,slow,fast` and `signoff sim
benches/crossings.toml channel --corner ss_cold_36,ss_hot_30,ss_hot_36,ff_hot_30,sf,fs,ff_wcs,ss_bcs`,
both on commit daa260a with every cell of the sink and the source drawn and extracted, give:

| Corner | Peak, cathodic / anodic | From 100 ns on, cathodic / anodic | phase_imbalance |
|---|---|---|---|
| tt | 4.22 / 6.02 % | 0.59 / 0.67 % | 0.013 % |
| slow | 6.69 / 5.95 % | 1.35 / 0.69 % | 0.019 % |
| fast | 2.30 / 2.89 % | 0.22 / 0.76 % | 0.011 % |
| ss, 3.6 V, -20 C | 6.49 / 6.35 % | 2.61 / 0.96 % | 0.019 % |
| ss, 3.0 V, 85 C | 5.92 / 6.46 % | 1.69 / 0.37 % | 0.020 % |
| ss, 3.6 V, 85 C | 6.07 / 6.23 % | 2.61 / 0.75 % | 0.021 % |
| ff, 3.0 V, 85 C | 0.54 / 7.51 % | 0.54 / 0.34 % | 0.005 % |
| sf | 3.24 / 5.30 % | 0.38 / 0.70 % | 0.012 % |
| fs | 5.03 / 6.88 % | 0.91 / 0.63 % | 0.014 % |
| ff, 3.6 V, 85 C, wcs | 3.64 / 2.71 % | 1.03 / 1.05 % | 0.010 % |
| ss, 3.0 V, -20 C, bcs | 7.04 / 8.39 % | 0.98 / 0.72 % | 0.016 % |

The drawn source core carries about 0.67 pF of wiring on xout, so its drain kick is 1.26 pF
where the schematic alone wanted 0.86 pF (source-side-layout.md). On commit 5b476c7, with the
source side still simulated from its schematics, the run at ss, 3.0 V, -20 C with bcs
passives stopped at 2.146 us with "timestep too small" at irefa. On daa260a, with the code
line loads of linearity-staircase.md, it runs through.

At ss, 3.0 V and 85 C with the electrode's resistor at 955 ohm, so that out ends the
cathodic phase at 0.520 V, out fell to 0.371 V 5 ns after the cathodic edge on 08a6096. On
5b476c7 out stays at or above its final 0.520 V through the phase, and at or above 0.79 V in
its first microsecond. Both are copies of the crossing's run deck with the resistor changed.

## Limits of the fix

The kicks are charges from the enable edge, so they scale with vdd and not with the output's
own charge, and they depend on the enable's edge rate.

- At code 1 the drain kick lifts xout above its level, and the cascode stays off until the
  output device has drained the excess at 10 uA. charge_code1 at tt is 1.17 % (`signoff sim
  signoff/mimsy.toml channel_code1 --corner tt` on 5b476c7), against 0.19 % on 79d652a.
- gout lands where the charges of the kick and the amplifier leave it, and xout's rise lifts
  it further through the cascode's gate-source capacitance, so the landing depends on the
  enable's edges and on the order of cath and cathb. With the level shifter's output
  inverters at half their width (the cathodic enable's 10 to 90 % time from 4.5 ns to 8.0 ns
  at slow), gout lands 0.3 V above its on level at ff, 3.0 V and 85 C, and the cathodic peak
  is 7.9 % at slow and 9.8 % there. At a quarter of their width (15.6 ns) it is 16 % and 14 %.
  At twice their width (2.9 ns at slow, 2.0 ns at ff, 3.0 V and 85 C) gout and gamp settle
  near 0.3 V within 4 ns, and the cathodic current comes within 5 % only 495 ns (slow) and
  592 ns (ff, 3.0 V, 85 C) after the edge. With XMoff at 1 um by 1 um that slow case is 6.4 %
  low at 100 ns and the half-width case peaks at 12 %, so part of the kick likely goes through
  XMoff while cathb is still high; cathb was not saved in these runs. In all of these the
  anodic peak is 4.8 % or less and the anodic current is within 0.9 % from 100 ns on. These
  are copies of the channel deck on 5b476c7 with the level shifter edited.
- A turn-on that holds against the enables' edges needs gout's landing set by a reference
  rather than by charge, for example the amplifier held out of saturation at the on level
  while disabled as the architecture asks, or cathb made to fall before cath rises.

## Weak return switches

Each return's off switch is now a weak device of about 70 kohm (input-loop-states.md). The
plain switches, together with the on switches, shorted xin to the rail while the level
shifter's outputs overlapped at an edge, and the kicks above were sized with that short in
place. Without it turn_on_peak reads 7.53, 7.53 and 5.54 % at tt, slow and fast (6.0, 6.7 and
2.9 % before), and charge_code1 0.43, 0.42 and 0.59 % (1.17, 1.05 and 1.29 % before), from
`signoff sim signoff/mimsy.toml channel channel_code1 --corner tt,slow,fast` on commit a90f5f8.
The figures of the sections above are those of the plain switches.
