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
PMOS mirror on vdd, whose input current follows the ramp from 3 us on, with 1 pF on its gate
line. The code is 63 and cathodic is asserted, both from vddl through the standard-cell
drivers, and out is held at vdd/2 by a source that follows the ramp. settle_us is the time
from vdd at 90 % of its final value until the sink current stays within 1 % of its final
value (the mean of the last 5 us of a 100 us run). A block that never starts, or starts at a
current more than 10 % away from 630 uA, gets the whole rest of the record, so the row fails.

Without the 1 pF on the bench mirror's gate line, the run stopped at 7.5 us with "timestep too
small" at that node, where the ramped input current met the mirror coming out of cut-off.

| Corner | settle_us | Final current | Run |
|---|---|---|---|
| tt | 1.82 us | 633.5 uA | `signoff sim signoff/mimsy.toml startup --corner tt`, commit f4b98eb |
| slow | 1.74 us | 632.4 uA | the same, `--corner slow` |
| fast | 1.92 us | 634.7 uA | the same, `--corner fast` |

The final current is 0.5 % above the 630 uA of the other benches, because the bench mirror
gives a little more than 5 uA with its output at iref's level.

## vddl after vdd

The same deck was run with vddl rising 100 us after vdd (copies of the run deck of commit
f4b98eb with vddl_delay = 100u and a 220 us run, at tt, slow and fast).

While vddl is low, both inputs of every level shifter are off, so its latch has no defined
state. All nine latches settled part-way, with every shifter output between 0.1 and 0.4 V.
No enable was asserted and the output current stayed below 0.4 uA. The output inverters then
conduct from both sides, and the channel drew 1.7 mA from vdd at slow, 2.9 mA at tt and
4.9 mA at fast until vddl came up. Within 5 to 9 us of vddl's rise the latches followed
their inputs, cathodic was asserted and the sink settled at its full-scale current, with the
supply current back at 162 to 164 uA.

The output is therefore safe with vddl late, but the supply current is not. The level
shifters have no defined state without vddl, and this is an open item of the design.
