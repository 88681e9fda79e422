mimsy channel, anodic against cathodic current at full scale and vdd/2

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"
.include "$ROOT/benches/return.inc"

* each phase is a transient from zero supplies, as in the linearity bench, whose operating
* point converges on its own; the latches take their state from the logic inputs as vddl rises
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})

.include "$ROOT/benches/pace.inc"

* code 63, the phase set by the gains from the control block
ein0 in0 0 vddl 0 1
ein1 in1 0 vddl 0 1
ein2 in2 0 vddl 0 1
ein3 in3 0 vddl 0 1
ein4 in4 0 vddl 0 1
ein5 in5 0 vddl 0 1
eincath incath 0 vddl 0 0
einanod inanod 0 vddl 0 0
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
option numdgt=9
save i(vout)

* results stay in the const plot, since every transient opens a plot of its own
let ianodic = vector(1)
let icathodic = vector(1)

alter einanod gain=1
alter eincath gain=0
tran 20n 60u 0 20u
let ianodic[0] = i(vout)[length(i(vout)) - 1]
destroy all

alter einanod gain=0
alter eincath gain=1
tran 20n 60u 0 20u
let icathodic[0] = i(vout)[length(i(vout)) - 1]
destroy all

setplot new
let code = vector(1) + 63
let anodic = const.ianodic
let cathodic = const.icathodic
setscale code
set wr_singlescale
set wr_vecnames
wrdata balance.txt anodic cathodic
.endc
.end
