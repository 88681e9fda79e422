# mimsy datasheet

mimsy is one channel of a biphasic current stimulator on IHP SG13G2. A 6-bit binary-weighted
NMOS current DAC with a 0.5 uA unit sets the amplitude. Its current is copied 1:20 into the
electrode by a regulated-cascode PMOS source in the anodic phase and, through a regulated 1:1
PMOS turnaround, by a regulated-cascode NMOS sink in the cathodic phase. Full scale is 630 uA.
Every mirror's input and output side is regulated by its own folded-cascode auxiliary
amplifier, so the current holds while the electrode swings to within 0.5 V of either rail. A
shorting switch ties the electrode to its return after the pulse.

The phase enables and the code come from a SystemVerilog pulse sequencer on the 1.2 V logic
supply and are level shifted to the analog supply inside the channel. A real-number
SystemVerilog model of the output current (model/mimsy_model.sv) is fitted to the transistors
at each corner, so the sequencer can be verified against the channel in logic simulation.

```
 iref ──► bias ──► dac (63 x 0.5 uA) ◄── d0..d5 ◄── level shifters ◄── sequencer
                    │
                    ▼ idac
       source input side (PMOS, regulated)
        │                         │
        ▼ 1:20 (anodic)           ▼ 1:1 turnaround
       out ◄────────────────── sink (NMOS, regulated, 1:20, cathodic)
        │
  shorting switch ── ret
```

## Pins

The SPICE order is `mimsy vdd vddl vss iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret`.

| Pin | Domain | Function |
|---|---|---|
| vdd | 3.0 to 3.6 V | analog supply |
| vddl | 1.08 to 1.32 V | logic supply of the level-shifter inputs |
| vss | 0 V | ground and substrate |
| iref | vdd | 5 uA reference current, sunk into the pin |
| d0 to d5 | vddl logic | amplitude code, d5 is the MSB |
| cathodic, anodic, shorting | vddl logic | phase enables, active high, at most one at a time; code 0 holds cathodic and anodic off |
| out | analog | electrode |
| ret | analog | electrode return, for the shorting switch |

## Operating conditions

| Parameter | Value |
|---|---|
| vdd | 3.0 to 3.6 V |
| vddl | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Reference current | 5 uA |
| Sequencer clock | 1 MHz |
| Electrode | 1 kOhm in series with 100 nF, shunted by 1 MOhm, return at vdd/2 |
| Output range | 0.5 V to vdd - 0.5 V |

## Code 0

At code 0 the DAC takes no current. The channel then draws about 1 uA through the source's
input side, the turnaround and the sink's input side (cells/keepalive.sp), so that every
input loop keeps its phase margin, and it holds both phase enables off, so that a phase asked
for at code 0 leaves the electrode with the outputs' leakage alone. The sequencer never starts
a pulse at code 0 and sets code 1 at reset.

## Starting a testbench

ngspice finds the channel's operating point from dc supplies by Newton iteration and gmin
stepping at every corner of the operating conditions, with a plain 5 uA current source into
iref and the electrode above on out (benches/plain_op.sp, row idle_leakage). A testbench can
therefore start with dc supplies, or ramp them from zero as the project's own benches do. A
sequencer in d_cosim presents code 0 at time zero, so every such testbench starts there.

Out must have a dc path of 1 Gohm or less while the channel is idle, such as the electrode's
shunt, a switch that is closed at time zero, or 1 Gohm to ret in a testbench that opens the
lead. The idle output is the high impedance of two disabled current sources, so with out left
open its level is set by their leakage alone, about 1.1 to 3.6 V over the corners, and such an
operating point converges or not by chance (it fails at tt at code 1). Every other node of the
channel has a state of its own. Turn off ngspice's transient fallback (`optran 1 1 1 0 1u 0`
in the control block) so that an operating point that does not converge stops the run,
because the fallback can leave a level-shifter latch part-way.

## Sequencer

The sequencer (rtl/sequencer.sv) is synchronous logic on vddl. Its code drives d0 to d5 and
its enables drive the channel pins of the same names.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | clock, active on the rising edge |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | starts a pulse, sampled in the idle state |
| amplitude | input | 6 | code of the next pulse, latched by an accepted start |
| code | output | 6 | DAC code, d0 to d5 |
| cathodic, anodic, shorting | output | 1 each | phase enables |

### Parameters

The phase widths are SystemVerilog parameters, fixed at elaboration and counted in clock
cycles. Every width must be at least 1, or elaboration stops with an error. The sequencer has
no programmable registers. Its only stored settings are the code, which holds the latched
amplitude, and a flag that marks the first pulse after reset.

| Parameter | Default (cycles) | Width of |
|---|---|---|
| WAKE_CYCLES | 96 | the settle state of the first pulse after reset |
| SETTLE_CYCLES | 32 | the settle state of every later pulse |
| CATHODIC_CYCLES | 50 | the cathodic phase |
| GAP_CYCLES | 10 | the gap between the phases |
| ANODIC_CYCLES | 50 | the anodic phase |
| SHORTING_CYCLES | 50 | the shorting phase |

### Timing

Every output is registered and changes on a rising clock edge. A state lasts exactly its width,
and its enable is asserted on the edge that enters the state and deasserted on the edge that
leaves it.

| State | Width (cycles) | Default at 1 MHz | Asserted | Next state |
|---|---|---|---|---|
| IDLE | until a start at a nonzero amplitude | | none | SETTLE |
| SETTLE | WAKE_CYCLES after reset, else SETTLE_CYCLES | 96 us, else 32 us | none | CATHODIC |
| CATHODIC | CATHODIC_CYCLES | 50 us | cathodic | GAP |
| GAP | GAP_CYCLES | 10 us | none | ANODIC |
| ANODIC | ANODIC_CYCLES | 50 us | anodic | SHORTING |
| SHORTING | SHORTING_CYCLES | 50 us | shorting | IDLE |

start is sampled at every rising edge in IDLE. A start at a nonzero amplitude latches amplitude
into code on that edge and enters SETTLE. A start at amplitude 0 is ignored, so the code never
returns to 0, and a start during a pulse is ignored as well. amplitude is read only at an
accepted start. The code holds its value between pulses, which keeps the mirror gate lines
biased at the last amplitude. A start held high repeats the pulse, taken one cycle after
shorting falls, so that pulses repeat every 193 cycles at the default widths.

The settle state lets the gate lines reach the new code before the cathodic phase. The worst
change between pulses is code 63 to 1, about 21 us in the sink (doc/notes/code1-settling.md),
which SETTLE_CYCLES covers. After reset the lines start from their power-up state, hence the
longer WAKE_CYCLES.

rst_n low enters IDLE at once, deasserts every enable and sets the code to 1, so that the DAC
keeps one unit on and the gate lines never drift off. From code 0 they would take up to 70 us to
reach code 1. The first pulse after reset settles for WAKE_CYCLES. start and amplitude must be
driven to known levels from the release of reset on, because an unknown start in IDLE makes
the next state of the gate-level netlist unknown (doc/notes/sequencer-bench.md).

At full scale each phase delivers 630 uA for 50 us, 31.5 nC.

## Layout

Every cell of the sink and the source is drawn in Magic, one script a cell in layout/
(`make layout`): the DAC array, the sink core, the source core, the two returns and the
auxiliary amplifiers aux_n and aux_p. The DAC units are placed in common centroid with a ring
of dummies. The sink mirror is interleaved with dummies, and the source core holds its input,
turnaround and output fingers at 1 : 1 : 20 in every row, with dummies at the row ends. Each
return's dummy is drawn in the output fingers of its core, and the amplifiers' input pairs
are interdigitated. The bias, the level shifters of the code and shorting lines, the two
enable shifters of the phases, the shorting switch and the keep-alive are still schematics
with the kit's wire loads, so signoff labels every channel row "schematic". Each return's
off switch is one finger of 0.3 um width, 6 um long in the sink return and 2 um in the
source return.
The pictures are drawn by doc/plot_layout.py from the GDS that `make layout` writes.

| Cell | Area | Wiring capacitance |
|---|---|---|
| dac | 19238 um2 | 1050 fF |
| sink_core | 38228 um2 | 3395 fF |
| source_core | 22304 um2 | 2187 fF |
| sink_return | 11998 um2 | 778 fF |
| source_return | 6790 um2 | 474 fF |
| aux_n | 1782 um2 | 61 fF |
| aux_p | 2143 um2 | 70 fF |

The areas and wiring capacitances are from `signoff run signoff/mimsy_core.toml` of .ci/run on
commit 2abaec2.

![DAC array](layout_dac.png)

![Sink core](layout_sink_core.png)

![Source core](layout_source_core.png)

![Sink return](layout_sink_return.png)

![Source return](layout_source_return.png)

![aux_n](layout_aux_n.png)

![aux_p](layout_aux_p.png)

<!-- performance -->
