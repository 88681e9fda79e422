# Code 0

## Design

At code 0 the DAC takes no current. The channel then keeps its input loops closed on a
current of its own and gives no phase:

| Part | Cell | Does at code 0 |
|---|---|---|
| detect, zero, nonzero | keepalive | a ratioed NOR of the code lines c0 to c5, buffered to a pair of rail-to-rail lines |
| XMks, XMkon | keepalive | draws about 1 uA out of idac, so the source's input side, the turnaround and the sink's input side all carry it |
| clear, clearb | enable_shifter | hold the cathodic and anodic enables low and their complements high, whatever the sequencer asks |

A phase asked for at code 0 therefore leaves both outputs disabled, with their cascode gates
at the off rails, and the electrode sees only the outputs' leakage. The sequencer never starts
a pulse at code 0 and leaves code 1 after reset, so code 0 is met at power-up before the first
reset and in a testbench that drives the pins directly.

The keep-alive is one 1u/2u unit on vnb, the bias's nmos line of the amplifiers, so its current
follows the reference but is not matched to the DAC. At every other code XMkon is off and the
source XMks holds its drain at vss. The code-0 load of the NOR is held on by vss rather than
by vpb, so that the clear is defined before the bias starts.

## Why 1 uA

The input loops' second pole is set by the cascode's transconductance, which follows the
current. With the former keep-alive of about 8 nA the loops had no margin to speak of
(stability bench at tt on the cells of commit 390b87a, loops broken while idle at code 0):
sinkin 20.23 deg, srcin 10.85 deg, srcturn 30.39 deg. About 1 uA is two LSBs, so every input
loop at code 0 has at least the margin of code 1:

| Loop | Code 0, idle (tt / slow / fast) | Code 1, idle (tt / slow / fast) |
|---|---|---|
| sinkin | 69.73 / 70.24 / 69.57 deg | 67.24 / 67.84 / 67.23 deg |
| srcin | 73.67 / 75.43 / 72.29 deg | 67.44 / 70.03 / 65.58 deg |
| srcturn | 76.61 / 77.55 / 75.81 deg | 71.25 / 72.53 / 70.16 deg |

The figures are from `signoff sim signoff/mimsy.toml stability --corner tt,slow,fast` on
commit a90f5f8; the cathodic and anodic states at code 0 give the same margins as idle.

The output would carry twenty times the keep-alive, 20 uA or two LSBs, if a phase were on,
hence the clear. The stability bench asks for each phase at code 0 and checks that both
enables stay low and that the output carries under 0.1 uA; it read -0.024, 0.006 and
-6.24 nA at tt, slow and fast (out held at vdd/2), the outputs' leakage.

## Failures on the way

| Failure | Cause | Fix |
|---|---|---|
| With the clear acting on the level shifter's latch (a device pulling x to vss and one in series with the input device on xb), the operating point at code 0 with a phase asked for did not converge at tt by any method | The latch had to flip once the code-0 line rose, and under gmin stepping that line, loaded by 0.1 uA, rose late, when the latch was already strong: the continuation met a fold | The clear acts on the output stages instead, a NOR and a NAND that follow the latch, so nothing regenerates when it changes. Only the two shifters of the phase enables carry it, as cells/enable_shifter.sp; the code and shorting lines keep cells/level_shifter.sp, whose twelve devices a bench evaluates seven times |
| The same point with a phase asked for, anodic, still did not converge | The NOR's load of 0.1 uA from vpb was decided late in gmin stepping | A load of about 0.7 uA held on by vss (0.3 um by 40 um) |
| The linearity bench's runs at code 0 stopped with a time step too small at 4 to 20 us after power-up, at tt, slow and fast, naming irefa | The source's input side turns on from power-up at the keep-alive's current within the 40 us hold. With the truncation check off, a step of microseconds landed on a point from which no step converged; the circuit itself moves no node faster than 0.2 V/us there (a copy of the run with steps of 2 ns at most) | The code-0 runs end at 3 us, inside the power-up's paced steps and before the wake, since the output carries only leakage once the phase is cleared. Steps of 0.1 us at most through a 10 us run also ran through, at 11 s a run |
| Code 0 taken at the end of the staircase instead, after code 1, stopped the fast run at the last code edge | The phase is cleared at that edge, and a phase change inside a staircase's long steps stops it, as before | Not used |
| The code-0 runs still stopped once the gated output stages were in, with their inner nodes at 3.4 V and -0.2 V | A node inside a series pair floats between two off devices at code 0 | A weak device (0.3 um by 40 um) from each inner node to its rail |

With the keep-alive at 10 nA or 0.1 uA the linearity runs at code 0 ran through with the long
steps, since the input side then does not turn on within the hold. At 0.5, 1 and 2 uA they
stopped, and with steps of 0.1 us at most all three ran through.
