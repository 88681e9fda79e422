mimsy channel, full-scale current from rail to rail in each phase, and the shorting switch

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"
.include "$ROOT/benches/return.inc"

.csparam vtop = {vdd + vdd / 132}
.csparam vbottom = {-vdd / 132}
.csparam vlogic = {vddl}
.csparam vmiddle = {vdd / 2}
.csparam vstep = {vdd / 66}
.csparam vshort = {vdd / 2 + 0.1}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* code 63, phase from the control block
vin0 in0 0 {vddl}
vin1 in1 0 {vddl}
vin2 in2 0 {vddl}
vin3 in3 0 {vddl}
vin4 in4 0 {vddl}
vin5 in5 0 {vddl}
vincath incath 0 {vddl}
vinanod inanod 0 0
vinshort inshort 0 0

xdrivers in0 in1 in2 in3 in4 in5 incath inanod inshort d0 d1 d2 d3 d4 d5 cathodic anodic shorting
+ vddl 0 drivers

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

* output swept, anodic current reads positive
vout out 0 {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(out) v(ret) i(vout)

* the sweeps start at vdd/2, where the operating point is the one that the other benches use,
* and end half a step past each rail so that the last point is the rail itself
dc vout $&vmiddle $&vbottom -$&vstep
let voltage = v(out)
let current = i(vout)
wrdata model_sink_low.txt voltage current
dc vout $&vmiddle $&vtop $&vstep
let voltage = v(out)
let current = i(vout)
wrdata model_sink_high.txt voltage current

alter vincath dc=0
alter vinanod dc=$&vlogic
dc vout $&vmiddle $&vbottom -$&vstep
let voltage = v(out)
let current = i(vout)
wrdata model_source_low.txt voltage current
dc vout $&vmiddle $&vtop $&vstep
let voltage = v(out)
let current = i(vout)
wrdata model_source_high.txt voltage current

* switch resistance, both phases off and out 0.1 V above the return
alter vinanod dc=0
alter vinshort dc=$&vlogic
alter vout dc=$&vshort
op
let across = v(out) - v(ret)
let current = -i(vout)
wrdata model_switch.txt across current
.endc
.end
