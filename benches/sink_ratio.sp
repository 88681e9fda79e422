mimsy sink, output to input current ratio at full scale and out = vdd/2

.include "$ROOT/cells/bias.sp"
.include "$ROOT/cells/level_shifter.sp"
.include "$ROOT/cells/sink_return.sp"
.include "$ROOT/levels/sink.sp"

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* reference, 1 Gohm across the source
iref vdd irefa 5u
riref vdd irefa 1g
viref irefa iref 0
xbias vdd 0 iref vcn vnb vcna vpb vcpa vcs vrn vrp bias

* cathodic enable through the driver and the level shifter
vincath incath 0 {vddl}
xbcath cathodic incath vddl 0 sg13g2_buf_2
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
