# Operating points of the mirror devices

Every mirror device is held in saturation by regulating its drain: the sink mirror's drains
at vrn and the PMOS mirrors' drains at vrp, each a 5 uA current through an rppd resistor. The
margin below is vds - vdsat from the PSP model's own vdss, at code 63 with out at vdd/2, in
the phase that the device serves (the turnaround and the PMOS input carry current in both).
gm/Id is the device's gm over its drain current.

| Corner | Sink input | Sink output | PMOS input | Turnaround | Source output |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 111 mV, 10.3 /V | 111 mV, 10.3 /V | 126 mV, 9.6 /V | 126 mV, 9.6 /V | 126 mV, 9.6 /V |
| slow (ss), 3.0 V, -20 C | 150 mV, 10.9 /V | 150 mV, 10.9 /V | 166 mV, 10.5 /V | 166 mV, 10.5 /V | 166 mV, 10.5 /V |
| fast (ff), 3.6 V, 85 C | 68 mV, 9.4 /V | 68 mV, 9.4 /V | 83 mV, 8.6 /V | 83 mV, 8.6 /V | 83 mV, 8.6 /V |
| ss, 3.0 V, 85 C | 121 mV, 9.0 /V | 121 mV, 9.0 /V | 127 mV, 8.3 /V | 127 mV, 8.3 /V | 127 mV, 8.3 /V |

The figures come from `make operating-points` on commit 45511f4, which runs
benches/operating_points.sp through benches/operating_points.toml on the schematic, because
the deck reads device names.

With the balance sizes (doc/notes/balance-mismatch.md) the sink mirror had 49 mV at the fast
corner with vrn at 0.27 V. XRrn was lengthened from 104 to 112 um, which raises vrn by about
20 mV and gives the 68 mV above. The sink's compliance held: sink_flatness read 0.0022 % at the
fast corner afterwards.

gm/Id is 8.3 to 10.9 /V, below the plan's 13 /V, because the longer channels run at a
higher inversion level. That lowers each device's threshold term of the balance sigma.
