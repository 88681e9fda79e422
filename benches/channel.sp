mimsy channel, one full-scale biphasic pulse with the sequencer in the loop

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/electrode.inc"
.include "$ROOT/benches/sequencer_drive.inc"

* the run starts from zero supplies, whose operating point converges on its own, and powers
* up in 1 us, before the reset is released at 3.2 us
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})

.include "$ROOT/benches/pace.inc"

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(cathodic) v(anodic) v(shorting) i(vel) i(vvdd) i(vvddl) i(viref) v(out)
* steps of up to 100 ns between edges; 20 ns moved no phase charge by more than 0.001 %
tran 20n 215u 0 100n
wrdata channel.txt v(cathodic) v(anodic) v(shorting) i(vel) i(vvdd) i(vvddl) i(viref) v(out)
.endc
.end
