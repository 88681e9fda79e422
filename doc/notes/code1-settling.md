# Settle time at code 1

The DAC's current charges the PMOS input line (idac) and, through the 1:1 turnaround, the
NMOS line (turn). At code 1 that is 0.5 uA into each line, and the lines' time constant is
their capacitance over the input device's gm at 0.5 uA. The anodic output depends on the PMOS
line alone, and the cathodic output on both. With the balance sizes (PMOS mirrors at 2.4 um,
sink mirror at 5.6 um) both lines are about twice as large as in the first cut.

## Settling after a code change

The whole channel (levels/mimsy.sp) was run with the code and the enables driven from PWL
sources through sg13g2_buf_2 cells and with the electrode of the channel bench. The code
changes at 1 us and the phase enable is asserted at the same instant, so the output current
shows the settling directly. The run starts from the operating point at the old code, which
stands for a long idle. The settle time runs from the code change until the output current
stays within 1 % of its final value (the mean of the last 3 us of a 121 us run). These decks
are copies of the supply bench's tt run deck of commit b1e4daf with the code and enable
sources changed and the corner header swapped, run once while choosing the settle time.

| Corner | 0 to 1, cathodic | 0 to 1, anodic | 63 to 1, cathodic | 63 to 1, anodic |
|---|---|---|---|---|
| tt, 3.3 V, 27 C | 61.4 us | 26.8 us | 17.9 us | 9.6 us |
| fast (ff), 3.6 V, 85 C | 59.3 us | not run | 21.2 us | 11.7 us |
| ss, 3.6 V, 85 C | 69.2 us | not run | 20.8 us | 11.5 us |

In the first cut the worst 0 to 1 change took 23.9 us, and the settle state was set to 32
cycles to cover it.

## Choice

The code never returns to 0. Reset leaves code 1 in the DAC, and the sequencer ignores a
start at amplitude 0, so both lines always carry at least one unit and stay near their
code-1 levels. The worst change is then 63 to 1, 21.2 us, and SETTLE_CYCLES stays at 32
(a third above it).

The lines still start from off at power-up, so the first start after reset settles for
WAKE_CYCLES, 96 cycles, which is 70 us plus a third. A reset while running costs the same
longer settle once.

## Whole-channel check

The testbench benches/channel_code1.sp runs the sequencer in the loop with three starts
260 us and 200 us apart: code 1 on the first idle cycle after reset, code 63, then code 1
again. measure/pulsetrain.py finds each phase from the enable edges and integrates the
ammeter current over the window and its turn-off tail, cut at the next rise of another
enable. charge_error_pct_low is the worst phase of the two code-1 pulses.

The channel bench with the start on the first idle cycle after reset and with the start
20 us later (`signoff sim signoff/mimsy.toml channel --corner tt,slow,fast --at
seq_start=23.3e-6`, commit b1e4daf) gave the same cathodic charge within 0.003 % at every
corner (31.519, 31.512 and 31.531 nC against 31.519, 31.513 and 31.531 nC).
