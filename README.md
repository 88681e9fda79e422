# mimsy

mimsy is one channel of a biphasic current stimulator for neural stimulation on IHP SG13G2.
A 6-bit binary-weighted NMOS current DAC with a 0.5 uA unit sets the amplitude, and its
current is copied 1:20 into the electrode by a regulated-cascode PMOS source (anodic phase)
or, through a regulated 1:1 PMOS turnaround, by a regulated-cascode NMOS sink (cathodic
phase). Full scale is 630 uA. Every mirror's input and output side is regulated by its own
folded-cascode auxiliary amplifier with a diode level shift at its input, so the current
holds while the electrode swings close to either rail. A shorting switch ties the electrode
to its return after the pulse. The channel runs from one analog supply of 3.0 to 3.6 V over
-20 to 85 C, on sg13_hv devices, rppd resistors and cap_cmim capacitors. The enables and the
code arrive as 1.2 V logic from a SystemVerilog pulse sequencer and are level shifted.

```
 iref ──► bias ──► vbn, vcn ──► dac (63 x 0.5 uA) ◄── d0..d5 ◄── level shifters ◄── sequencer
                                 │
                                 ▼ idac
                  source input side (PMOS, regulated)
                   │                         │
                   ▼ 1:20 (anodic)           ▼ 1:1 turnaround
                  out ◄────────────────── sink (NMOS, regulated, 1:20, cathodic)
                   │
             shorting switch ── ret
```

## Results

Corners: tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C, resistors and capacitors wcs) and fast
(ff, 3.6 V, 85 C, bcs). Every figure below is from the `signoff run signoff/mimsy.toml` of
`.ci/run` on commit 1eb7ecb, on a clean clone. The dac, the sink core and aux_n are drawn
and simulated from their extracted netlists (the sink core with its fingers joined,
doc/notes/sink-joined-fingers.md); the other cells are simulated from their schematics.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| charge_typ, charge (each phase's charge error at full scale) | at most 3 % | 0.054 % | 0.035 % | 0.091 % | met |
| phase_imbalance (project row, cathodic less anodic charge) | at most 0.2 % | 0.0049 % | 0.0004 % | 0.013 % | met, and the stretch row at 0.1 % |
| sink_flatness (0.5 V to vdd - 0.5 V) | at most 0.5 % | 0.0006 % | 0.0003 % | 0.0022 % | met |
| source_flatness | at most 0.5 % | 0.0014 % | 0.0001 % | 0.010 % | met |
| dnl, inl, balance | see below | | | | |
| phase_margin | at least 50 deg | 55.96 deg | 57.36 deg | 56.73 deg | met |
| startup (vdd at 90 % to the sink current within 1 %) | at most 50 us | 1.28 us | 1.14 us | 1.35 us | met |
| supply_current | at most 200 uA | 160.0 uA | | | met |
| charge_code1 (project row) | at most 3 % | 0.19 % | 0.20 % | 0.19 % | met |
| shorting_switch (project row) | at most 250 Ohm | 131.6 Ohm | 177.8 Ohm | 112.4 Ohm | met |
| shorting_switch_hot (project row, ss, 3.0 V, 85 C) | at most 250 Ohm | | 226.7 Ohm | | met |

The mismatch rows, over the 30 fixed-seed samples of each corner (the table is printed by
`python3 doc/mismatch_table.py` from the run folder of that CI run):

| Row | Corner | Samples with a figure | Mean | Sigma | Worst (sample) | Stopped |
|---|---|---|---|---|---|---|
| balance | tt | 30 of 30 | 0.317 % | 0.237 % | 0.889 % (17) | none |
| balance | slow | 30 of 30 | 0.328 % | 0.242 % | 0.920 % (17) | none |
| balance | fast | 30 of 30 | 0.314 % | 0.242 % | 0.842 % (17) | none |
| dnl | tt | 30 of 30 | 0.064 LSB | 0.029 LSB | 0.148 LSB (15) | none |
| dnl | slow | 24 of 30 | 0.067 LSB | 0.032 LSB | 0.156 LSB (15) | 1, 23, 24, 26, 27, 30 |
| dnl | fast | 29 of 30 | 0.061 LSB | 0.027 LSB | 0.135 LSB (15) | 28 |
| inl | tt | 30 of 30 | 0.070 LSB | 0.021 LSB | 0.130 LSB (3) | none |
| inl | slow | 24 of 30 | 0.077 LSB | 0.025 LSB | 0.132 LSB (3) | 1, 23, 24, 26, 27, 30 |
| inl | fast | 29 of 30 | 0.066 LSB | 0.022 LSB | 0.142 LSB (3) | 28 |

dnl and inl are limited to 0.5 LSB and balance to 2 %. The dnl and inl rows stay open: seven
runs stopped in ngspice a few ns after a code edge (doc/notes/linearity-staircase.md), so
those rows are not measured there. balance is met at every corner, within the design's own
aim of a sigma of at most 0.5 % and a worst sample of at most 1.5 % (DR-11).

At full scale each phase delivers 31.517 nC (cathodic) and 31.515 nC (anodic) at tt against
31.5 nC nominal, with I(iref) at 5.002 uA. The drawn cells pass drc, lvs and their own rows in
`signoff run signoff/mimsy_core.toml` (dac full-scale current, sink core ratio at vdd/2,
aux_n DC gain). Rows that are not met, and parts that are not built yet, are listed in
signoff/pending with their reasons; CI prints that list, and its own wall and CPU time
(12 min 6 s and 85.9 CPU minutes on 8 cores for that run).

## Use

| Command | Does |
|---|---|
| `make typ` | one full-scale biphasic pulse at the typical corner, sequencer in the loop; prints each phase's charge |
| `make corners` | the same pulse at every corner |
| `make mc` | linearity and balance over 30 fixed-seed mismatch samples at every corner |
| `make layout` | draws dac, sink_core and aux_n in Magic (build/layout/*.gds) and writes the sink core's joined netlist |
| `make rules` | the project's own measurement of the kit's LU.b and wide-line spacing rules on the three cells |
| `make operating-points` | vds - vdsat and gm/Id of every mirror device at tt, slow, fast and slow at 85 C |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI (doc/notes/crossings.md) |
| `make test` | the project's own tests, then `signoff run` on each configuration in signoff/ |

`make typ` and `make test` build what they need (the Verilator model of the sequencer and
the layout) from source.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, together with ngspice
(with d_cosim), Verilator, Magic, Netgen, Python 3 with the klayout module, and the IHP SG13G2
PDK under `$PDK_ROOT`. Only a run
that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has met every
row that is not listed in signoff/pending and nothing more.

## Layout of the repository

| Folder | Contains |
|---|---|
| cells/ | leaf cells as SPICE subcircuits (cells/dac.sp is written by cells/gen_dac.py) |
| levels/ | the sink, the source and the channel, instances and wiring only |
| rtl/ | the pulse sequencer and its co-simulation wrapper |
| benches/ | ngspice testbenches, their shared includes and their measurement scripts |
| layout/ | one Magic Tcl script a drawn cell, the joining of fingers, the rule measurement |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, and planted faults |
| doc/ | design review, datasheet, design notes, layout pictures and the scripts that make them |
