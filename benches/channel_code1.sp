mimsy channel, code 1 after reset and after a full-scale pulse, sequencer in the loop

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/electrode.inc"
.include "$ROOT/benches/sequencer_drive.inc"

* code 1 on the first idle cycle after reset, then 63, then 1; the first pulse settles for
* the 96-cycle wake time and the others for 32 cycles, so starts 260 us apart leave every
* pulse back in idle
.param seq_start=3.3u
.param seq_amplitude=1
.param seq_start2=263.3u
.param seq_amplitude2=63
.param seq_start3=463.3u
.param seq_amplitude3=1

* the run starts from zero supplies, whose operating point converges on its own, and powers
* up in 1 us, before the reset is released at 3.2 us
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})

.include "$ROOT/benches/pace.inc"

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

* the run ends 2 us after the last anodic phase
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(cathodic) v(anodic) v(shorting) i(vel) v(out)
* steps of up to 100 ns between edges; 20 ns moved no phase charge by more than 0.001 %
tran 20n 608u 0 100n
wrdata channel_code1.txt v(cathodic) v(anodic) v(shorting) i(vel) v(out)
.endc
.end
