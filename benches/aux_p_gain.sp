mimsy aux_p, open-loop dc gain with the output at the source cascode's gate level

.include "$ROOT/cells/bias.sp"
.include "$ROOT/benches/reference.inc"

.csparam vgate = {vdd - 1.15}

vvdd vdd 0 {vdd}

xbias vdd 0 iref vcn vnb vcna vpb vcpa vcs vrn vrp bias

* x sits at the mirror drain reference plus the swept difference
vdiff x vrp dc 0 ac 1
xdut vdd 0 x vrp out vpb vnb vcna aux_p

.control
set num_threads=1
option numdgt=9

* results stay in the const plot, since every analysis opens a plot of its own
let offset_mv = vector(1)

* the input offset that puts out at the gate level, then the small-signal gain there
dc vdiff -20m 20m 10u
meas dc offset_v when v(out)=$&vgate
let offset_mv[0] = offset_v * 1e3
alter vdiff dc = $&offset_v
ac lin 1 1 1
let gain = mag(v(out))
let gain_db = db(gain)
print gain_db offset_mv
.endc
.end
