# Sequencer testbench

The pulse sequencer (rtl/sequencer.sv) is verified in Icarus by two tests. The testbench
tb/sequencer_bench.sv drives the channel's real-number model (model/mimsy_model.sv) from the
sequencer and checks timing, control behaviour and phase charge. The reset test
tb/reset_test.sv looks for unknown outputs after reset, on the RTL and on a gate-level netlist.

| Script | Test | Figures on stdout |
|---|---|---|
| `bash tb/run_bench.sh` | tb/sequencer_bench.sv | `cases = N`, `failures = N` |
| `bash tb/run_reset.sh` | tb/reset_test.sv, RTL and gate level | `unknown_outputs = N` |

Both scripts are run from the project root. They compile and simulate in
`${SIGNOFF_DIR:-build/tb}`, where the compile and simulation logs are kept, and print only the
figure lines and one line for each failure (`FAIL <case>: ...` from the bench,
`UNKNOWN <netlist>, <point>: ...` from the reset test). A script exits with a non-zero status
when compilation, synthesis or simulation fails or the figure line is missing. A bench that
runs and finds failures exits with 0.

## Testbench

The device under test (`dut`) is the sequencer at its default parameters, which the bench
compares with its own copy of the design values (settle 32, wake 96, cathodic 50, gap 10,
anodic 50 and shorting 50 cycles). Its code and enables drive the model at vdd = 3.3 V,
vddl = 1.2 V, vss = 0 and iref = 5 uA, with out and ret held at 1.65 V. A second instance
(`short_dut`) has widths of 1, 3, 2, 1, 2 and 1 cycles in the same order, so that the random
run also covers single-cycle phases and many complete pulses.

Both instances run through every case alongside a cycle model of the sequencer
(`sequencer_reference` in the bench file), which is written independently of the RTL. At every
falling clock edge the scoreboard compares code and enables with the reference, and the overlap
monitor counts cycles with more than one of cathodic, anodic and shorting high. Each monitor
adds at most one failure per device and case, giving the number of cycles and the first one.

Every width must be at least one cycle, because the counter loads a width less one and a
width of 0 would run the counter's whole range. The RTL refuses such a parameter at
elaboration, which tests/test_sequencer_widths.py checks for each of the six widths in Icarus.

The logic cases run on a 10 ns clock. The RTL has no delays, and the model steps every 1 ns
whatever the clock, so the simulated time sets the CPU cost. The charge cases run at the design
clock of 1 MHz.

| Case | Cases | Checked |
|---|---|---|
| reset values | 1 | code 1 and no enable as reset is asserted, after three edges in reset and for four cycles after release |
| cold start | 1 | phase order and width cycle by cycle, with a settle of 96 cycles, then 40 idle cycles with the code held |
| later start (same code, new code, full scale) | 3 | as the cold start, with a settle of 32 cycles |
| start while busy | 15 | a start at another amplitude in the first, a middle and the last cycle of settle, cathodic, gap, anodic and shorting leaves the pulse and code unchanged, and no second pulse follows |
| amplitude moving while busy, then a start | 2 | an amplitude that changes on every cycle of a pulse leaves the code unchanged, and the next start takes the new amplitude |
| start at amplitude 0, warm and cold | 2 | no pulse and no code change for 108 cycles, and the next start settles for 32 cycles when warm and 96 when cold |
| reset in idle (cold and warm), wake settle, settle, cathodic, gap, anodic and shorting | 8 | the state before reset, code 1 and no enable at once and after two edges, then a cold start with a settle of 96 cycles |
| charge at code 1, 21, 42 and 63 | 4 | phase widths, and the charge of the cathodic and the anodic phase within 1 % of code x 10 uA x 50 us |
| random run | 1 | 6000 cycles of random start, amplitude and reset, checked by the scoreboard and the overlap monitor |

A phase's width is the number of cycles with the same enables, compared in the order settle,
cathodic, gap, anodic and shorting. Reset is asserted a quarter cycle after a falling edge and
released on a falling edge, to stay clear of the active edge.

### Charge

The bench integrates out_current exactly, as the model holds each value for one step. A phase's
window opens when its enable rises and closes when any enable rises next, or 1 us after its
own enable falls if that comes first. The cathodic window therefore runs into the gap and holds
the whole cathodic charge. Shorting rises on the edge where anodic falls, so the model's 10 ns
turn-off delay and 10 ns decay fall outside the anodic window, which reads 0.041 % low.

### Random run

The stimulus comes from `$random(seed)`, whose sequence is fixed by the Verilog standard. The
seed is 1867 and can be changed with `+seed=N` on the vvp command line. On every cycle the
start is high with a probability of 1/8, the amplitude is drawn again with a probability of
1/8 (zero in about one draw in seven), and reset is asserted with a probability of 1/512.
Reset is asserted 1 to 4 ns after a falling edge and held for 1 to 3 cycles.

## Reset test

The reset test asserts reset with the clock running and checks all nine output bits (code,
cathodic, anodic, shorting) for x and z at 35 points per netlist. It runs two scenarios.

| Scenario | Check points |
|---|---|
| power-up with start and amplitude driven low | reset asserted, after three edges in reset, before and just after release, 1, 2 and 12 edges later, then each phase and idle of a cold and a warm pulse |
| start and amplitude unknown while in reset, driven low one cycle before release | the same points, then each phase and idle of a cold pulse |

Start and amplitude must be driven from the release of reset on. An unknown start in idle
leaves the RTL idle, but in the gate-level netlist it makes the next state unknown, and no
later input clears it before the next reset.

The script runs the test on rtl/sequencer.sv and on a gate-level netlist that Yosys
synthesises in the work folder (read_slang, generic synthesis, flops legalised to
sg13g2_dfrbpq_1, dfflibmap and abc on the typical 1.2 V Liberty file, tie cells). The netlist
has 90 cells. Yosys re-encodes the state one-hot, so 23 of them are sg13g2_dfrbpq_1. It is
simulated with the kit's cell models (sg13g2_stdcell.v and sg13g2_udp.v). The count is the sum
over both netlists, and both logs list the outputs at every check point.

## Results

Both runs were made on the working tree at commit 91da023, in which the model and the tests
were not yet committed.

| Run | Figures | CPU |
|---|---|---|
| tb/run_bench.sh on 2026-12-25 | cases = 37, failures = 0 | 3.4 s |
| tb/run_reset.sh on 2026-12-25 | unknown_outputs = 0 | 0.4 s |

In the reset run the gate-level outputs equal the RTL outputs at all 35 check points.

Charge in the bench run:

| Code | Nominal (C) | Cathodic (C) | Deviation | Anodic (C) | Deviation |
|---|---|---|---|---|---|
| 1 | 5.00000e-10 | 5.00000e-10 | 0.000 % | 4.99795e-10 | -0.041 % |
| 21 | 1.05000e-08 | 1.05000e-08 | 0.000 % | 1.04957e-08 | -0.041 % |
| 42 | 2.10000e-08 | 2.10000e-08 | 0.000 % | 2.09914e-08 | -0.041 % |
| 63 | 3.15000e-08 | 3.15000e-08 | 0.000 % | 3.14871e-08 | -0.041 % |

The random run at seed 1867, counted by the references:

| Device | Pulses taken | Finished | Busy cycles with start high | Idle cycles with start high at amplitude 0 | Resets |
|---|---|---|---|---|---|
| dut | 32 | 20 | 673 | 16 | 11 |
| short_dut | 334 | 331 | 284 | 103 | 11 |

## Planted fault

tests/faults/cathodic_one_cycle_short.patch loads the cathodic counter with the phase width less
two instead of less one, so every cathodic phase ends one cycle early. tb/run_bench.sh on
2026-12-25, on a copy of the same tree with the patch applied, gave failures = 114 in 36 of
the 37 cases. Only the reset values case passed.

| Failures | Check |
|---|---|
| 34 | cathodic lasted 49 cycles against 50 |
| 72 | scoreboard, both devices in every case after reset values |
| 4 | cathodic charge 2.00 % low at codes 1, 21, 42 and 63 |
| 4 | knock-on effects, because the start meant for the last shorting cycle came after the pulse had ended and began a second pulse (1), which was still running when the amplitude-moving case started (3) |

tb/run_reset.sh on the same copy gave unknown_outputs = 0, because the fault leaves every
output known.
