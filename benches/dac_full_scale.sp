mimsy dac, full-scale current at code 63 into the source input level

.include "$ROOT/cells/bias.sp"
.include "$ROOT/cells/level_shifter.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* code 63 through the standard-cell drivers and the level shifters
vcode code 0 {vddl}
vlow low 0 0
xdrivers code code code code code code low low low d0 d1 d2 d3 d4 d5 cathodic anodic shorting
+ vddl 0 drivers
xls0 vdd vddl 0 d0 c0 c0b vnb vpb level_shifter
xls1 vdd vddl 0 d1 c1 c1b vnb vpb level_shifter
xls2 vdd vddl 0 d2 c2 c2b vnb vpb level_shifter
xls3 vdd vddl 0 d3 c3 c3b vnb vpb level_shifter
xls4 vdd vddl 0 d4 c4 c4b vnb vpb level_shifter
xls5 vdd vddl 0 d5 c5 c5b vnb vpb level_shifter

xbias vdd 0 iref vcn vnb vcna vpb vcpa vcs vrn vrp bias
xdut vdd 0 iref vcn idac c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b dac

* idac held near the gate level of the pmos input side
vidac idac 0 {vdd - 1}

.control
set num_threads=1
option numdgt=9
op
let full_scale_ua = -i(vidac) * 1e6
let lsb_error_pct = (full_scale_ua / 31.5 - 1) * 100
print full_scale_ua lsb_error_pct
.endc
.end
