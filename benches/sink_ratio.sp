mimsy sink, output to input current ratio at full scale and out = vdd/2

.include "$ROOT/cells/bias.sp"
.include "$ROOT/cells/level_shifter.sp"
.include "$ROOT/levels/sink.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

xbias vdd 0 iref vcn vnb vcna vpb vcpa vcs vrn vrp bias

* cathodic enable through the driver and the level shifter
vincath incath 0 {vddl}
vlow low 0 0
xdrivers low low low low low low incath low low d0 d1 d2 d3 d4 d5 cathodic anodic shorting
+ vddl 0 drivers
xlscath vdd vddl 0 cathodic cath cathb vnb vpb level_shifter

* full-scale input as the turnaround delivers it, 1 Gohm across the source
iin vdd nina 31.5u
rin vdd nina 1g
vnin nina nin 0

xdut vdd 0 nin out cath cathb vrn vcs vpb vnb vcpa sink

vout out 0 {vdd / 2}

.control
set num_threads=1
option numdgt=9
op
let input_ua = i(vnin) * 1e6
let output_ua = -i(vout) * 1e6
let ratio = output_ua / input_ua
print input_ua output_ua ratio
.endc
.end
