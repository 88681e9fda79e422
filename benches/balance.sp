mimsy channel, anodic against cathodic current at full scale and vdd/2

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"
.include "$ROOT/benches/return.inc"

.csparam vlogic = {vddl}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* code 63, enables set from the control block
vin0 in0 0 {vddl}
vin1 in1 0 {vddl}
vin2 in2 0 {vddl}
vin3 in3 0 {vddl}
vin4 in4 0 {vddl}
vin5 in5 0 {vddl}
vincath incath 0 0
vinanod inanod 0 0
vinshort inshort 0 0

xdrivers in0 in1 in2 in3 in4 in5 incath inanod inshort d0 d1 d2 d3 d4 d5 cathodic anodic shorting
+ vddl 0 drivers

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

* output held at vdd/2, anodic current reads positive
vout out 0 {vdd / 2}

.control
set num_threads=1
option numdgt=9

* results stay in the const plot, since every op opens a plot of its own
let ianodic = vector(1)
let icathodic = vector(1)

alter vinanod dc = $&vlogic
alter vincath dc = 0
op
let ianodic[0] = i(vout)
destroy all

alter vinanod dc = 0
alter vincath dc = $&vlogic
op
let icathodic[0] = i(vout)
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
