# Phase turn-on

## Design

A disabled output has its cascode gate (gout) at the off rail and its auxiliary amplifier
cut off by a transmission gate. Its output device carries no current, so its drain (xout)
sits at the rail and the device is in deep triode with a full channel. The mirror gate lines
stay biased through every phase change.

Two parts at each output make a phase start within about 20 ns:

| Part | Cell | Does |
|---|---|---|
| XCkick | sink_core (1.74 pF), source_core (0.49 pF) | the level-shifted enable edge lifts (sink) or pulls (source) gout to about its on level |
| XMdummy with XMon and XMoff | sink_return, source_return | a MOS capacitor on the mirror gate line whose channel goes from the input drain level to the rail at the enable edge, so it takes back the charge that the output device gives the line |

## Causes

The first cut (commit 945d4b1) delivered nothing for 0.3 us at the cathodic edge and then
overshot to 696 uA. Runs of the supply bench with the gate and line nodes saved (copies of
its tt run deck) showed two separate causes.

1. **Slew.** The auxiliary amplifier's output stage moves gout at about 2 V/us. The sink's gout
   had to climb from vss past threshold before any current flowed, and the source's gout
   started from vdd. Holding gout closer to its on level does not help much. With the sink's
   gout held at 0.4 V, still 0.66 V below its on level, the disabled cascode already leaked
   0.5 uA into the electrode, and the remaining climb is still slew-limited.
2. **Line charge.** When the output device's drain leaves the rail, the device goes from
   triode to saturation and gives up about a third of its channel charge to its gate, which is
   the shared mirror gate line. The line is held only by the input device (1/gm of 3.2 kOhm at
   full scale, 130 ns with the line's 50 pF), so it rises by tens of mV. In the first cut the
   sink line rose 11 mV, an 11 % overshoot, and with the enable kick alone (the drain then
   rises within 10 ns) it rose 39 mV, a 60 to 70 % overshoot.

## Attempts

The figures below are from copies of the supply bench's run deck (code 63 or code 1, out
through the electrode), except where a run is named. "Within 5 %" is the time from the
enable's input edge after which the current stays within 5 % of its final value, and the
charge error is over the first 2.5 us against the whole 50 us phase.

| Attempt | Code 63, sink / source | Code 1 | Result |
|---|---|---|---|
| first cut | within 5 % after 656 / 222 ns, 11 / 1.8 % overshoot | | 0.73 % cathodic charge lost (channel bench, 945d4b1) |
| gout held at 0.4 V, no kick | | | 0.5 uA leaks into the electrode while disabled |
| kick alone | starts within 4 ns, 70 / 46 % overshoot, within 5 % after 420 / 206 ns | 1.5 / 0.7 % excess | channel bench (working tree of commit 3de28ce, with sink_core's return capacitor taken out): phase imbalance 0.14 % at tt and slow, 0.16 % at fast |
| kick and a capacitor from the inverted enable to the line | 11 to 52 ns, at most 6.8 % | | channel_code1 at tt (commit 6a6d259): code 1 14.5 % low, because the returned charge does not scale with the code and the line at code 1 is 60 times slower |
| kick and a capacitor from each second cascode's source node (mid) to the line, with a second cascode added to the source | 6 / 7 ns, 0.8 / 1.6 % | 0.4 / 1.1 % low | channel bench at tt (commit 66bba12): cathodic 0.22 % low, because mid floats while disabled and its level depends on how long the output was off |
| kick and a MOS dummy on each line | 11 to 20 ns, at most 4.6 %, every corner | 0.02 to 0.7 % excess | chosen |

## Fix

The charge that the output device gives up is part of its inversion charge, so it scales
with the current from code 1 to 63, and with the corner. A capacitor that returns a fixed
charge cannot follow it. A dummy device of the same type and length on the same line can:
its channel is held at the input drain level (xin, regulated at vrn or vrp) while the output
is disabled, so it carries no inversion charge, and it is switched to the rail at the enable
edge, where it inverts and takes its charge from the line. At the disable edge both reverse.
The dummy is 34 of the output device's 80 fingers (0.425 of its width). In the runs, 0.33
left a 15 % overshoot, 0.5 a 9 % dip at the slow corner, and 0.42 gave the table below.

| Corner | Within 5 %, sink / source | Overshoot, sink / source | Dip, sink / source |
|---|---|---|---|
| tt | 19 / 11 ns | 2.8 / 0 % | 1.1 / 1.9 % |
| slow | 17 / 12 ns | 0.1 / 0 % | 1.9 / 4.3 % |
| fast | 20 / 11 ns | 4.6 / 0.5 % | 0.9 / 0.8 % |

At code 1 the kick still lifts gout well past its code-1 level, and the excess drain charge
adds 0.02 to 0.7 % to a code-1 phase.

The channel bench's figures (phase_imbalance and charge) are in the README.
