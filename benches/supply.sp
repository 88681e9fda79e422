mimsy supply current at full scale, each phase

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"
.include "$ROOT/benches/electrode.inc"

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

* logic drivers on their own supply, so vvddl carries the channel's current alone
vdrive drive 0 {vddl}
vcode code 0 {vddl}
vidle idle 0 0
vcath cath_in 0 pwl(0 0 5u 0 5.002u {vddl} 25u {vddl} 25.002u 0)
vanod anod_in 0 pwl(0 0 30u 0 30.002u {vddl} 50u {vddl} 50.002u 0)
xdrivers code code code code code code cath_in anod_in idle d0 d1 d2 d3 d4 d5 cathodic anodic
+ shorting drive 0 drivers

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(cathodic) v(anodic) i(vel) i(vvdd) i(vvddl)
tran 20n 55u 0 20n
wrdata supply.txt v(cathodic) v(anodic) i(vel) i(vvdd) i(vvddl)
.endc
.end
