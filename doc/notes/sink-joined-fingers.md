# The sink core with its fingers joined

## Why

Magic extracts the drawn sink core as one device for each finger: 265 MOS instances, of which
the output device alone has 160. Every Newton iteration of a channel bench then costs about
three times what it costs with the schematic (linearity-staircase.md), and the channel
benches took most of CI's CPU time.

## How

layout/merge.py rewrites build/extracted/sink_core.spice, which `signoff extract
signoff/mimsy_core.toml sink_core` writes from the GDS, into
build/extracted/sink_core_merged.spice. Fingers belong together when they share model, gate,
bulk, width and length and join the same two nets, in either order. Each group becomes one
device whose width is the sum, with `ng` set to the number of fingers, and with drain and
source areas and perimeters summed on the net where each lies. Every other line, capacitors
included, is kept. tests/test_merge.py holds the rule on small cases. signoff/mimsy.toml names
the joined netlist as the sink core's extracted view, so every channel row runs on it, while
signoff/mimsy_core.toml judges the cell itself (drc, lvs and its own row) on the netlist that
Magic wrote.

The joined netlist has 9 MOS devices and the six plates of the gate and drain kick
capacitors. The sink_compliance bench checks the width and length of the two output devices
that it probes (x2 and x28) and stops with an error where they do not match.

## What it changes

The kit draws each MOS instance's length and width once, with a sigma of 3 nm whatever the
instance's size (DR-11). 160 fingers average 160 such draws; one joined device takes one. On
the sink's output and input devices (L = 5.6 um) that is about 0.05 % of current for each,
in place of a few thousandths of that, so the joined netlist reads the mismatch rows worse
than the fingers would, never better. Threshold terms, which the kit scales with area, are
the same in both.

Run figures, on this machine:

| Figure at tt | Fingers apart | Fingers joined |
|---|---|---|
| channel bench, user CPU s of `signoff sim`, both runs at once | 88 | 51 |
| charge_error, phase_imbalance | 0.0499 %, 0.0013 % | 0.0535 %, 0.0049 % |
| balance over 30 samples: mean, sigma, worst (sample) | 0.264 %, 0.169 %, 0.649 % (16) | 0.317 %, 0.237 %, 0.889 % (17) |
| linearity at nominal, DNL and INL of the worse phase | 0.00047, 0.00115 LSB | 0.00058, 0.00128 LSB |

The runs apart are `signoff sim` of a copy of signoff/mimsy.toml that names
build/extracted/sink_core.spice, on the tree of commit 1eb7ecb; the runs joined are the
`.ci/run` on commit 1eb7ecb (balance, charge), `signoff sim signoff/mimsy.toml channel --corner
tt` on the same tree (CPU) and the runs of linearity-staircase.md. The charge figures differ by less than 0.004 % of charge, the linearity
figures by less than 0.0002 LSB, and the balance sigma grows by 0.07 %, as the single draw of
each joined device predicts. The linearity bench's operating point at slow stopped on the
joined netlist until the benches started from zero supplies
(operating-point-convergence.md).
