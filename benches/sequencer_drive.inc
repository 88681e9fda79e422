* pulse sequencer in the loop, through d_cosim and Verilator
* drives d0 d1 d2 d3 d4 d5 cathodic anodic shorting through sg13g2_buf_2 cells on vddl and 0.
* expects: node vddl at {vddl}, the sg13g2_stdcell netlist included, and the library that
* make cosim builds at $ROOT/build/cosim/sequencer_cosim.so.
* seq_start is the start pulse's rising edge (3.3u is the first idle cycle after reset),
* seq_amplitude the latched code (0 to 63).
* optional second and third starts: seq_start2 and seq_start3 with seq_amplitude2 and
* seq_amplitude3, set after the include (the last .param wins). each start must fall on an
* idle cycle, and the amplitude changes 0.5u ahead of its start.

.param seq_start=3.3u
.param seq_amplitude=63
.param seq_start2=1
.param seq_amplitude2=63
.param seq_start3=2
.param seq_amplitude3=63

* the bridges' events can cut the time step to its minimum, where the electrode's 100 nF in
* series with the ammeter cannot meet a 1 pA current tolerance. 100 pA is far below any
* current that a bench judges.
.option abstol=1e-10

.func seq_bit(code, n) {floor(code / 2 ** n) - 2 * floor(code / 2 ** (n + 1))}

* clock edges at 0.5u + n us, reset released at 3.2u
vseq_clk seq_clk 0 pulse(0 {vddl} 0.5u 1n 1n {0.5u - 1n} 1u)
vseq_rst_n seq_rst_n 0 pulse(0 {vddl} 3.2u 1n 1n 1 2)
vseq_start seq_start 0 pwl(0 0 {seq_start} 0 {seq_start + 1n} {vddl} {seq_start + 1u} {vddl}
+ {seq_start + 1u + 1n} 0 {seq_start2} 0 {seq_start2 + 1n} {vddl} {seq_start2 + 1u} {vddl}
+ {seq_start2 + 1u + 1n} 0 {seq_start3} 0 {seq_start3 + 1n} {vddl} {seq_start3 + 1u} {vddl}
+ {seq_start3 + 1u + 1n} 0)

vseq_a5 seq_a5 0 pwl(0 {vddl * seq_bit(seq_amplitude, 5)}
+ {seq_start2 - 0.5u} {vddl * seq_bit(seq_amplitude, 5)}
+ {seq_start2 - 0.5u + 1n} {vddl * seq_bit(seq_amplitude2, 5)}
+ {seq_start3 - 0.5u} {vddl * seq_bit(seq_amplitude2, 5)}
+ {seq_start3 - 0.5u + 1n} {vddl * seq_bit(seq_amplitude3, 5)})
vseq_a4 seq_a4 0 pwl(0 {vddl * seq_bit(seq_amplitude, 4)}
+ {seq_start2 - 0.5u} {vddl * seq_bit(seq_amplitude, 4)}
+ {seq_start2 - 0.5u + 1n} {vddl * seq_bit(seq_amplitude2, 4)}
+ {seq_start3 - 0.5u} {vddl * seq_bit(seq_amplitude2, 4)}
+ {seq_start3 - 0.5u + 1n} {vddl * seq_bit(seq_amplitude3, 4)})
vseq_a3 seq_a3 0 pwl(0 {vddl * seq_bit(seq_amplitude, 3)}
+ {seq_start2 - 0.5u} {vddl * seq_bit(seq_amplitude, 3)}
+ {seq_start2 - 0.5u + 1n} {vddl * seq_bit(seq_amplitude2, 3)}
+ {seq_start3 - 0.5u} {vddl * seq_bit(seq_amplitude2, 3)}
+ {seq_start3 - 0.5u + 1n} {vddl * seq_bit(seq_amplitude3, 3)})
vseq_a2 seq_a2 0 pwl(0 {vddl * seq_bit(seq_amplitude, 2)}
+ {seq_start2 - 0.5u} {vddl * seq_bit(seq_amplitude, 2)}
+ {seq_start2 - 0.5u + 1n} {vddl * seq_bit(seq_amplitude2, 2)}
+ {seq_start3 - 0.5u} {vddl * seq_bit(seq_amplitude2, 2)}
+ {seq_start3 - 0.5u + 1n} {vddl * seq_bit(seq_amplitude3, 2)})
vseq_a1 seq_a1 0 pwl(0 {vddl * seq_bit(seq_amplitude, 1)}
+ {seq_start2 - 0.5u} {vddl * seq_bit(seq_amplitude, 1)}
+ {seq_start2 - 0.5u + 1n} {vddl * seq_bit(seq_amplitude2, 1)}
+ {seq_start3 - 0.5u} {vddl * seq_bit(seq_amplitude2, 1)}
+ {seq_start3 - 0.5u + 1n} {vddl * seq_bit(seq_amplitude3, 1)})
vseq_a0 seq_a0 0 pwl(0 {vddl * seq_bit(seq_amplitude, 0)}
+ {seq_start2 - 0.5u} {vddl * seq_bit(seq_amplitude, 0)}
+ {seq_start2 - 0.5u + 1n} {vddl * seq_bit(seq_amplitude2, 0)}
+ {seq_start3 - 0.5u} {vddl * seq_bit(seq_amplitude2, 0)}
+ {seq_start3 - 0.5u + 1n} {vddl * seq_bit(seq_amplitude3, 0)})

aseq_in [seq_a5 seq_a4 seq_a3 seq_a2 seq_a1 seq_a0 seq_start seq_rst_n seq_clk]
+ [seq_a5_d seq_a4_d seq_a3_d seq_a2_d seq_a1_d seq_a0_d seq_start_d seq_rst_n_d seq_clk_d]
+ seq_adc
.model seq_adc adc_bridge in_low={0.5 * vddl} in_high={0.5 * vddl}
+ rise_delay=10p fall_delay=10p

* the delay stands for the flip-flops' clock to output time
aseq_logic [seq_a5_d seq_a4_d seq_a3_d seq_a2_d seq_a1_d seq_a0_d seq_start_d seq_rst_n_d seq_clk_d]
+ [seq_shorting_d seq_anodic_d seq_cathodic_d seq_d5_d seq_d4_d seq_d3_d seq_d2_d seq_d1_d seq_d0_d]
+ seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so" delay=300p

aseq_out [seq_shorting_d seq_anodic_d seq_cathodic_d seq_d5_d seq_d4_d seq_d3_d seq_d2_d seq_d1_d seq_d0_d]
+ [seq_shorting seq_anodic seq_cathodic seq_d5 seq_d4 seq_d3 seq_d2 seq_d1 seq_d0]
+ seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddl} out_undef={0.5 * vddl}
+ input_load=1f t_rise=100p t_fall=100p

* output drivers
.include "$ROOT/benches/drivers.inc"
xseq_drivers seq_d0 seq_d1 seq_d2 seq_d3 seq_d4 seq_d5 seq_cathodic seq_anodic seq_shorting
+ d0 d1 d2 d3 d4 d5 cathodic anodic shorting vddl 0 drivers
