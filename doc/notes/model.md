# Real-number model of the channel

## Design

model/mimsy_model.sv is a SystemVerilog module with the channel's pins. The supplies, the
reference current and the voltages of out and ret are real inputs, and the code and the enables
are logic inputs. It drives two real outputs: out_current, the current that the channel drives
out of the out pin (positive when it sources, in the anodic phase), and out_conductance, the
shorting switch's conductance between out and ret. A bench solves its load from the two.

The static current of each side at code c is

    I(c, out) = (iref / IREF_NOMINAL) x (ZERO + sum over bits k of d_k x WEIGHT_k) x g(h)

where h is the headroom (out - vss for the sink, vdd - out for the source) and g(h) is the
current over its value at vdd/2. Below 0.5 V of headroom g is linear between REL0 to REL5 at
0, 0.1, ..., 0.5 V, and above it g = REL5 + SLOPE x (h - 0.5 V). Each side has its own ZERO,
WEIGHT0 to WEIGHT5, REL0 to REL5 and SLOPE (SINK_ and SOURCE_ in front).

At each enable edge the side's target current switches after the edge's delay (ON_DELAY or
OFF_DELAY), and the current follows it as a first-order lag with the edge's time constant
(ON_TAU or OFF_TAU). The model steps every STEP = 1 ns. The shorting switch is SHORTING_OHM
between out and ret while shorting is high.

The defaults are the design values (10 uA a unit at the output, a flat compliance above 0.3 V
of headroom, 10 ns delays and time constants, 150 Ohm), and the sequencer's testbench runs the
model at them (sequencer-bench.md).

## Fit

The model bench (`python3 -m model.agreement`, bench model in signoff/mimsy.toml) runs once a
corner. It lists every cell of the channel in `cell`, so signoff hands it the corner's models
in $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST, with the dac, the sink core and aux_n
extracted from their layouts. Four decks run on them, each in a folder of its own:

| Deck | Gives |
|---|---|
| benches/linearity.sp | the current of all 64 codes of each phase at out = vdd/2 |
| benches/model_compliance.sp | full-scale current of each phase with out swept from 0 to vdd, and the switch's resistance with out 0.1 V above ret |
| benches/model_edges.sp | a 10 us full-scale pulse of each phase into the electrode, from zero supplies |
| benches/channel.sp | the transistor channel's full-scale pulse, with the sequencer in the loop |

A second command bench, model_weights (`python3 -m model.agreement --weights`), runs the
linearity deck alone and prints the bit weights with their DNL and INL, which the rows
model_dnl and model_inl judge. Its fit is the same as the model bench's, so a planted fault on
those rows reruns one deck a corner in place of four.

model/fit.py then takes:

- each bit's weight as the mean current of the 64 codes with the bit set less the mean with it
  clear, which is the least-squares fit of a full two-level factorial, and ZERO from the mean;
- g(h) from the sweep at the six headroom points, over the current at vdd/2, and SLOPE from
  0.5 V of headroom to vdd/2;
- each edge's time constant from the 10 % and 90 % crossings of the current, and its delay so
  that the delayed first-order step moves the same charge as the transistors over that edge
  (the charge that the turn-on lacks against the settled current until the next edge, or the
  charge of the turn-off tail over 5 us).

The edges are near steps. The electrode current reaches 90 % within 0.5 ns of its 10 %
crossing, 3.7 to 10 ns after the enable crosses vddl/2, and overshoots at turn-on, where the
out node's capacitance discharges. A time constant from the crossings alone would leave that
charge out, so the delay carries it.

## Agreement

The bench writes the fitted parameters as model_parameters.svh, and model/pulse_bench.sv runs
the sequencer (rtl/sequencer.sv) and the model under Icarus through the channel bench's pulse:
the same clock, reset and start, code 63, into the same electrode (1 kOhm in series with
100 nF shunted by 1 MOhm, the return at vdd/2 through 100 Ohm), solved every 1 ns. Both
tables are measured by measure/transient.py with the same windows, and charge_error_pct is the
worse phase's model charge against the transistors'. The bench also prints every fitted value
(fit_*), the fit's largest residual over the 64 codes (fit_residual_lsb), the model's DNL, INL,
balance and compliance change, and both charges of each phase.

Figures of the model bench in the `signoff run signoff/mimsy.toml` of .ci/run on commit
79d652a (every fitted value is in doc/datasheet.md):

| Figure | tt | slow | fast |
|---|---|---|---|
| cathodic charge, model and transistors | 31.5191, 31.5169 nC | 31.5093, 31.5109 nC | 31.5299, 31.5287 nC |
| anodic charge, model and transistors | 31.5183, 31.5153 nC | 31.5141, 31.5108 nC | 31.5281, 31.5245 nC |
| charge_error_pct (model_agreement, at most 1 %) | 0.0096 % | 0.011 % | 0.011 % |
| fit_residual_lsb | 0.0009 | 0.0002 | 0.0035 |
| top-bit weight, sink and source | 320.19, 320.20 uA | 320.15, 320.16 uA | 320.30, 320.29 uA |
| sink on delay and time constant | 6.91, 0.20 ns | 10.04, 0.11 ns | 3.67, 0.16 ns |
| source off delay and time constant | 1.07, 1.36 ns | 1.73, 1.50 ns | 1.19, 1.24 ns |
| shorting switch | 130.6 Ohm | 179.0 Ohm | 110.8 Ohm |

In that run the model bench took 169 to 173 s a corner, read from its files' times with one
ngspice thread at a time: 55 to 61 s for the channel pulse, 42 to 47 s for the linearity
staircase, 42 to 43 s for the edge pulses and 22 to 26 s for the sweeps. Icarus runs the
model's pulse in about 1 s.

## Records from the model

Figures that take too long on transistors come from the model with the parameters of a model
run. The model's DNL and INL over all 64 codes, its anodic against cathodic current at full
scale, and its compliance curves at every corner are printed by the model bench and drawn by
doc/plots.py. `make records` runs the model's pulse at every code from 1 to 63 at each corner
(model/records.py) and writes each phase's charge error to build/records/charge_by_code.csv.

`python3 -m model.records` with the model folder of the .ci/run on commit 79d652a gave each
phase's charge error against code x 10 uA x 50 us, and the cathodic less anodic charge, all
the model's:

| Code | tt cathodic, anodic | slow cathodic, anodic | fast cathodic, anodic |
|---|---|---|---|
| 1 | 0.160, 0.146 % | 0.081, 0.092 % | 0.369, 0.319 % |
| 2 | 0.106, 0.098 % | 0.050, 0.063 % | 0.229, 0.201 % |
| 4 | 0.078, 0.073 % | 0.034, 0.049 % | 0.158, 0.141 % |
| 16 | 0.064, 0.061 % | 0.030, 0.045 % | 0.108, 0.099 % |
| 32 | 0.061, 0.058 % | 0.029, 0.044 % | 0.098, 0.091 % |
| 63 | 0.061, 0.058 % | 0.030, 0.045 % | 0.095, 0.089 % |
| largest imbalance over the codes | 0.014 % | 0.015 % | 0.050 % |

The error grows toward code 1 because the code-0 current (ZERO, 7.4, 2.1 and 25.9 nA) and the
edges weigh more against a smaller current. The edges are fitted at full scale only, so the
model's figures at low codes are less certain than at code 63: at code 1 the transistor
channel gives 0.19, 0.20 and 0.19 % (charge_code1 in the same run) against the model's 0.16,
0.09 and 0.37 %.

## Planted fault

tests/faults/dac_msb_unit_open.patch leaves out the drain strap of one unit of the top bit in
the drawn DAC, so bit 5 sinks 31 units. The model fitted from that layout has a top-bit weight
of 310.2 uA in place of 320.2 uA and a DNL of 1.00 LSB at the step from code 31 to 32, which the
project row model_dnl (at most 0.5 LSB) refuses. `signoff sim signoff/mimsy.toml model --corner
tt` on a copy of the tree of commit 0401797 with the patch applied gave model_dnl 1.00003 LSB and model_inl 0.500017 LSB, and the
model still agreed with the transistors to 0.0095 %, as a fitted model must.
