mimsy channel, shorting switch discharging a precharged electrode

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"
.include "$ROOT/benches/electrode.inc"

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* code 63 latched as between pulses, both phases off, shorting asserted at 14 us
vcode code 0 {vddl}
vlow low 0 0
vshort shortin 0 pwl(0 0 14u 0 {14u + 1n} {vddl})
xdrivers code code code code code code low low shortin d0 d1 d2 d3 d4 d5 cathodic anodic shorting
+ vddl 0 drivers

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

* 30 nC into the electrode from 1 us to 11 us, 0.3 V across 100 nF, because an .ic on the
* capacitor is lost where the operating point falls back to a transient one (slow corner)
ipre ret elmid pwl(0 0 1u 0 {1u + 10n} 3m 11u 3m {11u + 10n} 0)

* figures 0.5 us after the shorting enable crosses half of vddl
.control
set num_threads=1
save v(shorting) v(vddl) i(vel) v(out) v(ret) v(elmid)
tran 10n 16u 0 10n
let threshold = v(vddl)[0] / 2
meas tran shorting_on when v(shorting)=$&threshold rise=1
let sample_at = shorting_on + 0.5u
meas tran current_off find i(vel) at=13.5u
meas tran current_on find i(vel) at=$&sample_at
let switch_v = v(out) - v(ret)
let electrode_v = v(elmid) - v(ret)
meas tran across_switch find switch_v at=$&sample_at
meas tran across_electrode find electrode_v at=$&sample_at
let discharge_ua = -current_on * 1e6
let electrode_mv = across_electrode * 1e3
let switch_ohm = across_switch / -current_on
let off_na = current_off * 1e9
print discharge_ua electrode_mv switch_ohm off_na
.endc
.end
