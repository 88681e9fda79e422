mimsy source, output to input current ratio at full scale and out = vdd/2

.include "$ROOT/cells/bias.sp"
.include "$ROOT/cells/level_shifter.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

xbias vdd 0 iref vcn vnb vcna vpb vcpa vcs vrn vrp bias

* anodic enable through the driver and the level shifter
vinanod inanod 0 {vddl}
vlow low 0 0
xdrivers low low low low low low low inanod low d0 d1 d2 d3 d4 d5 cathodic anodic shorting
+ vddl 0 drivers
xlsanod vdd vddl 0 anodic anod anodb vnb vpb level_shifter

* full-scale input as the dac sinks it, 1 Gohm across the source
iin pina 0 31.5u
rin pina 0 1g
vpin pin pina 0

* the turnaround into a source at the sink input's level
vturn turn 0 1.0
xdut vdd 0 pin out turn anod anodb vrp vpb vnb vcna source

vout out 0 {vdd / 2}

.control
set num_threads=1
option numdgt=9
op
let input_ua = i(vpin) * 1e6
let output_ua = i(vout) * 1e6
let turn_ua = i(vturn) * 1e6
let ratio = output_ua / input_ua
let turn_ratio = turn_ua / input_ua
print input_ua output_ua turn_ua ratio turn_ratio
.endc
.end
