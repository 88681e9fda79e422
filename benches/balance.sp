mimsy channel, anodic against cathodic current at full scale and vdd/2

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"
.include "$ROOT/benches/return.inc"

* one transient from zero supplies, as in the linearity bench, whose operating point converges
* on its own; the latches take their state from the logic inputs as vddl rises
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})

.include "$ROOT/benches/pace.inc"

* code 63; the anodic phase from power-up to 30 us, 1 us in idle (break before make), then
* the cathodic phase to the end of the run
ein0 in0 0 vddl 0 1
ein1 in1 0 vddl 0 1
ein2 in2 0 vddl 0 1
ein3 in3 0 vddl 0 1
ein4 in4 0 vddl 0 1
ein5 in5 0 vddl 0 1
vinanod inanod 0 pwl(0 {vddl} 30u {vddl} 30.002u 0)
vincath incath 0 pwl(0 0 31u 0 31.002u {vddl})
vinshort inshort 0 0

xdrivers in0 in1 in2 in3 in4 in5 incath inanod inshort d0 d1 d2 d3 d4 d5 cathodic anodic shorting
+ vddl 0 drivers

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

* output held at vdd/2, anodic current reads positive
vout out outset 0
eout outset 0 vdd 0 0.5

* the run ends on steps far longer than the settling of the lines, so its last point is the
* operating point of the phase; the truncation-error check is off, as in the linearity bench
.option trtol=1e6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(cathodic) v(anodic) i(vout)

* each phase's current is read at the end of its hold, 20 ns before the anodic phase ends and
* at the end of the run (measure/static.py)
tran 20n 60u 0 20u
wrdata balance.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(cathodic) v(anodic) i(vout)
.endc
.end
