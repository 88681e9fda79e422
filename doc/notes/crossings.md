# Crossings of process, supply and temperature

The three sign-off corners pair ss with 3.0 V and -20 C and ff with 3.6 V and 85 C. The
specification's ranges also allow the crossings below. Each block's shortest bench was run
once at each of them, outside CI, with `make crossings` (benches/crossings.toml, which adds
the corners to signoff/mimsy.toml), on commit a976d00 with the drawn cells extracted.
Resistors and capacitors follow the transistors (wcs with ss, bcs with ff) except in the last
two columns, and vddl is 1.08 V with ss, 1.32 V with ff and 1.2 V with sf and fs.

| Bench (block) | Row or figure | ss -20 C 3.6 V | ss 85 C 3.0 V | ss 85 C 3.6 V | ff 85 C 3.0 V | sf 27 C 3.3 V | fs 27 C 3.3 V | ff 85 C 3.6 V, wcs | ss -20 C 3.0 V, bcs |
|---|---|---|---|---|---|---|---|---|---|
| startup (bias) | settle_us, at most 50 | 1.07 | 1.53 | 1.34 | 1.59 | 1.29 | 1.30 | 1.42 | 1.12 |
| sink_compliance (sink) | delta_pct, at most 0.5 | 0.00052 | 0.00040 | 0.00065 | 0.0012 | 0.00060 | 0.00057 | 0.0017 | 0.00037 |
| sink_compliance (sink) | body_pct | 0.00052 | 0.00012 | 0.00022 | 0.000006 | 0.00008 | 0.00008 | 0.00001 | 0.00030 |
| source_compliance (source) | delta_pct, at most 0.5 | 0.0072 | 0.00012 | 0.0071 | 0.00027 | 0.0014 | 0.0014 | 0.0073 | 0.00018 |
| stability (auxiliary amplifiers) | pm_min_deg, at least 50 | 57.0 | 59.9 | 59.7 | 57.0 | 56.3 | 55.6 | 70.7 | 52.8 |
| supply (whole channel) | iq_ua, at most 200 | 160.4 | 159.2 | 159.9 | 159.7 | 160.0 | 160.0 | 160.5 | 159.5 |
| balance at nominal (mirrors) | mismatch_pct | 0.0001 | 0.0017 | 0.0006 | 0.0040 | 0.0011 | 0.0012 | 0.0010 | 0.0017 |
| shorting (switch, level shifter) | switch_ohm, at most 250 | 146 | **296** | 201 | 200 | 170 | 172 | 148 | 223 |

The full-scale sink current at vdd/2 was 630.3 to 630.6 uA at every crossing.

## Shorting switch at ss, 3.0 V and 85 C

The switch's resistance rose to 296 ohm at ss, 3.0 V and 85 C, above the 250 ohm of the
project row shorting_switch, because both of its devices lose overdrive at low supply and
lose mobility when hot. Its devices were widened by a third (NMOS 12 to 16 um, PMOS 48 to
64 um). On commit 6c1f85f, `signoff sim signoff/mimsy.toml shorting --corner slow,tt,fast --at
temp=85` gave 227 ohm at ss, 3.0 V and 85 C, 152 ohm at tt and 112 ohm at ff. The case is
kept as the project row shorting_switch_hot (the slow corner at 85 C, at most 250 ohm).

The least phase margin of the crossings, 52.8 deg at ss with bcs passives and -20 C, is the
sink input loop at code 1, as at the sign-off corners.
