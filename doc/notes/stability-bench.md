# Stability bench: loop gain and run time

The stability bench (benches/stability.sp) builds the channel level from the leaf cells and
breaks each regulated-cascode loop between the auxiliary amplifier's output and the core's
gate port. benches/gen_stability.py writes that level from levels/mimsy.sp, sink.sp and
source.sp: the sink and source instances are expanded with their own nets prefixed snk_ and
src_, vss becomes ground, and each amplifier output net is split into drv_LOOP at the
amplifier's out port and gate_LOOP at the core. tests/test_gen_stability.py fails while the
committed deck differs from the script's output, so a change in levels/ reaches this bench
by running `python3 benches/gen_stability.py`. Every break holds three bench elements, all zero at DC, so every loop stays
closed at the operating point:

| Element | Nodes | Role |
|---|---|---|
| vdrv_LOOP | drv_LOOP to inj_LOOP | ammeter, current out of the amplifier |
| iinj_LOOP | 0 to inj_LOOP | current injection, ac 1 in the current run |
| vinj_LOOP | inj_LOOP to gate_LOOP | voltage injection, ac 1 in the voltage run, and ammeter into the gate |

measure/loopgain.py combines the two runs by Middlebrook's double injection:

    Tv = -v(inj) / v(gate)                       voltage run
    Ti = -i(vdrv) / i(vinj)                      current run
    T  = (Tv * Ti - 1) / (Tv + Ti + 2)

The phase margin is 180 deg plus the unwrapped phase of T where |T| first falls through 1.

## Current ratio orientation

Ti is the current out of the driver over the current into the load, both negated. The
inverse ratio (load current over driver current) gives a wrong T: with an ideal driver the
injected current all flows into the driver, Ti must tend to infinity so that T tends to Tv,
and the inverse ratio tends to zero instead. The orientation and the signs of ngspice's
branch currents were checked on a transconductor of 1 mS into 1 Mohm || 1 pF, broken into
10 Mohm || 1 pF that a follower with a pole at 100 MHz senses. ngspice gave 56.52 deg at
66.28 MHz through loopgain.py, and the closed form gives 56.52 deg at 66.32 MHz. The unit
tests hold the same loop.

## Cases

measure/loopgain.py lists the cases, and the generator writes one block of the control
language for each state, code and out level from that list. Every loop is broken in every
state that closes it:

| Loop | States | Codes | Out |
|---|---|---|---|
| sinkin, srcin, srcturn | cathodic, anodic, idle | 0, 1, 63 | vdd/2 |
| sinkout | cathodic | 1, 63 | 0.5 V, vdd/2, vdd - 0.5 V |
| srcout | anodic | 1, 63 | 0.5 V, vdd/2, vdd - 0.5 V |

At code 0 the channel clears both enables (code-zero.md), so no output loop is closed there;
the bench still asks for each phase at code 0, and the measure fails a case whose enables are
not both low or whose output carries more than 0.1 uA. Each case's operating point is checked
as before: out at its level within 10 mV, and every regulated drain of the state within 50 mV
of its reference. That makes 39 cases in 17 states, 78 ac runs a corner.

## Operating point cost

Each ac analysis solves its own operating point, and from the zero start the direct Newton
iteration fails on this circuit, so ngspice falls back to dynamic gmin stepping. One
operating point takes 1400 to 2600 iterations (5 to 8 s) with the options of
signoff/mimsy.toml. Nodesets copied from the exact solution of the same point bring this
down to 14 to 60 iterations. Nodesets taken from another point (another code, phase or out
level), or only part of the nodes (the bias lines, the dac and the keep-alive), did not help:
the direct iteration still failed after its 100 steps.

ngspice has no control command that sets nodesets, and its `reset` re-loads the circuit that
was loaded last, not the deck's file. The bench therefore works in two passes:

1. For each state, code and out level, on the deck's own circuit: `alterparam`, `reset` and
   `op` (gmin stepping as above); `wrnodev` saves the point, `listing r` writes the circuit
   expanded at that state, and benches/nodeset.py writes the two together as a copy with one
   `.nodeset` line a node and the run's `.temp`, which the listing leaves out. Every such point
   comes before the first copy is loaded.
2. For each group: `source` loads its copy, and its loops' ac runs follow as before; each
   operating point then converges from the nodesets in a few Newton steps. `remcirc` drops the
   copy and the file is deleted (about 12 MB each).

The operating point that each case checks is still the one of its own voltage run, which
`.option keepopinfo` leaves in a plot of its own (op1 after `destroy all`). On the tree of
this change, `signoff sim signoff/mimsy.toml stability --corner tt` took 547 CPU s with an
operating point from zero for every ac run and 212 CPU s in two passes (slow and fast
together 384 CPU s), with every phase margin and crossover unchanged at tt, slow and fast
(post.log compared line by line; the drain-level errors moved by 0.000001 mV). The log shows
17 gmin-stepped points a corner, one a group, and none in the copies.

Whether dynamic gmin stepping converges on this circuit turns on small changes anywhere in
it. On a tree before commit a90f5f8, whose keepalive cell had two more devices, the cathodic
state at code 63 with out at vdd - 0.5 V did not converge at slow with the default gmin factor
of 10, and did with 3, 5 and 30; the same cell with a 10 nA keep-alive in place of 1 uA, which
at code 63 is switched off, converged with 10 as well. ngspice's transient fallback then gave a
point with out at 0.83 V, because through 100 H out can not reach its level in the
fallback's 10 us, and the measure failed the case on out's level. The fallback is now off
(`optran 1 1 1 0 1u 0`), so a point that does not converge stops with ngspice's message, on
which signoff fails the bench. A retry with other gmin factors is no way round it, since
signoff fails a bench on the message of any failed point. On commit a90f5f8 every case at tt,
slow and fast converged with the default factor.

## Sensitivity

With the 0.25 pF compensation capacitor taken out of both auxiliary amplifiers (a scratch
copy of the cells outside the project), the sink input loop at code 1, tt, gave -2.6 deg at
35 MHz, and the sink output loop at the same point 75.6 deg. The compensated cells give
63.9 deg and 80.5 deg there.

## Control-language file names

In the control block, `wrdata op-$level-x.txt` writes a file named `op-`, because the
substitution stops the word there. Variables in file and device names are written in
braces, as in `{$case}_v.txt` and `@vinj_{$loop}[acmag]`.

## Generated deck against the copy it replaced

On the tree of commit 45511f4, with the drawn cells, the generated deck and the hand-written
copy gave the same figures at tt: pm_min_deg 55.96 deg (sink input loop, code 1, out at
vdd/2), and equal margins, drain levels and crossovers in the cases that the copy's log shows
(its list of figures is cut short). Each run was
`signoff sim signoff/mimsy.toml stability --corner tt` and took 239 (copy) and 267
(generated) CPU s while other runs shared the machine.
