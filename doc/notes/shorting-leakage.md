# Leakage of the open shorting switch

Between pulses the sequencer keeps the last code latched, so the DAC and both mirrors carry
their full current while both outputs are disabled. The shorting bench therefore holds code
63 with both phases off, and off_na is the current into the electrode at 13.5 us, before
shorting is asserted, with 0.3 V across the electrode (out near vdd/2 + 0.3 V). The reading
is positive into the electrode.

`signoff sim signoff/mimsy.toml shorting --corner C` on commit 89d17ea (the run also gives the
85 C point of the shorting_switch_hot row), with the same deck at code 0 for comparison:

| Corner | off_na, code 63 | off_na, code 0 |
|---|---|---|
| tt, 27 C | -0.129 nA | -0.130 nA |
| tt, 85 C | 1.29 nA | -0.220 nA |
| slow, -20 C | 0.0013 nA | 0.0013 nA |
| slow process and supply, 85 C | 0.836 nA | 0.389 nA |
| fast, 85 C | 3.38 nA | -1.60 nA |

Hot, the latched code moves the leakage by up to 5 nA, which the code-0 reading missed. Each
run took 50 CPU s.
