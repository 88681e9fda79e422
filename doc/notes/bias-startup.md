# Bias start-up

## Cause

The bias block's cascode gate vcn is made by a diode fed from vpb, and vpb comes from a
branch whose cascode (XMpmc) has vcn on its gate. The same holds for the reference branch,
whose cascode XMrefc also sits on vcn. With vcn at zero both cascodes are off, vpb stays at
vdd and nothing feeds vcn, so the block has a second stable state with no current. The
reference current then has nowhere to go and lifts iref towards vdd.

A run of the start-up bench at the slow corner with the start-up device taken out (a copy of
the run deck of commit f4b98eb) stayed in that state: 100 us after vdd was applied, iref sat
at vdd (3.0 V), vcn at 0.42 V and the sink delivered 39 pA at code 63. At tt the same run
started, freed by leakage alone.

## Fix

XMsu (NMOS, w = 1 um, l = 2 um) runs from vdd to vcn with its gate on iref. In the dead state iref rises
with the reference current and XMsu pulls vcn up until both cascodes conduct. Once the block
runs, iref sits at the reference device's gate voltage (1.08 V at tt) and vcn at 1.47 V, so
XMsu has -0.39 V across its gate and source and carries no current. vcn with and without XMsu
agreed to five digits at tt and slow.

## Start-up bench

benches/startup.sp ramps vdd and vddl from zero in 10 us. The reference comes from a bench
PMOS mirror on vdd, whose input current follows the ramp from 3 us on through 10 kOhm, with
1 pF on each of the mirror's nodes. The code is 63 and cathodic is asserted, both from vddl through the standard-cell
drivers, and out is held at vdd/2 by a source that follows the ramp. settle_us is the time
from vdd at 90 % of its final value until the sink current stays within 1 % of its final
value (the mean of the last 5 us of a 100 us run). A block that never starts, or starts at a
current more than 10 % away from 630 uA, gets the whole rest of the record, so the row fails.


| Corner | settle_us | Final current | Run |
|---|---|---|---|
| tt | 1.28 us | 633.5 uA | `signoff sim signoff/mimsy.toml startup --corner tt`, commit aea87f0 |
| slow | 1.14 us | 632.5 uA | the same, `--corner slow` |
| fast | 1.35 us | 634.7 uA | the same, `--corner fast` |

On commit 2047c2c, with the per-finger sink core and the bench mirror fed by a plain current
source, the figures were 1.25, 1.20 and 1.39 us. With the sink core's fingers joined (commit
a00f842) that deck stopped at tt, 7.6 us into the ramp, with "timestep too small" at the
feed's node: a Newton iterate pulled the node far below ground while the mirror was still
off. The feed's current now falls to zero as its node nears ground (a tanh of its voltage),
which changes nothing once the mirror conducts.

The final current is 0.5 % above the 630 uA of the other benches, because the bench mirror
gives a little more than 5 uA with its output at iref's level.

## vddl after vdd

The start-up deck was run with vddl rising 100 us after vdd
(`signoff sim signoff/mimsy.toml startup --corner X --at vddl_delay=100e-6`, a 200 us run).

While vddl is low, both inputs of every level shifter are off. In the first run (copies of the
run deck of commit f4b98eb), all nine latches settled part-way, every shifter output sat
between 0.1 and 0.4 V, and the output inverters conducted from both sides: the channel drew
1.7 mA from vdd at slow, 2.9 mA at tt and 4.9 mA at fast until vddl came up. No enable was
asserted and the output current stayed below 0.4 uA.

Each level shifter now has two weak keepers from the bias lines, an NMOS of about 0.2 uA on
x (gate vnb) and a PMOS of about 0.1 uA on xb (gate vpb). Without inputs the latch settles
with its output low and its inverted output high, which is the disabled state of every
enable. A keeper on x alone was not enough: at fast the anodic latch came up the other way
during the vdd ramp, before the bias ran, and the keeper could not pull it back. In normal
operation a latch whose input is high carries the two keeper currents, about 0.3 uA.

| Corner | Supply current without vddl | Enables | Output within 1 % after vddl crosses half | Supply current after |
|---|---|---|---|---|
| tt | 126.5 uA | 0 V | 4.1 us | 165.6 uA |
| slow | 125.7 uA | 0 V | 5.4 us | 164.8 uA |
| fast | 127.3 uA | 0 V | 2.8 us | 166.4 uA |

The output current stayed below 7 uA before vddl rose, the capacitive current of the output
node while vdd and out ramp. These runs are on commit 2047c2c, with the bench's reference
fed through 10 kOhm and 1 pF on each of its nodes. With the reference's current source
straight on the mirror's gate line, ngspice stopped with "timestep too small" at that node
when the bias started or the sink turned on.
