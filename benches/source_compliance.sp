mimsy channel, source output compliance at full scale

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"
.include "$ROOT/benches/return.inc"

.csparam vtop = {vdd - 0.5}
.csparam vstep = {(vdd - 1) / 40}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* code 63, anodic
vin0 in0 0 {vddl}
vin1 in1 0 {vddl}
vin2 in2 0 {vddl}
vin3 in3 0 {vddl}
vin4 in4 0 {vddl}
vin5 in5 0 {vddl}
vincath incath 0 0
vinanod inanod 0 {vddl}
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
save v(out) i(vout)
dc vout 0.5 $&vtop $&vstep
let voltage = v(out)
let current = i(vout)
wrdata compliance.txt voltage current
.endc
.end
