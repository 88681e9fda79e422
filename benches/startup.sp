mimsy channel, bias start-up with vdd ramped from zero, full-scale sink current

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/drivers.inc"

.param ramp=10u
.param vddl_delay=0
.csparam stop = {vddl_delay + 100u}

vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddl vddl 0 pwl(0 0 {vddl_delay} 0 {vddl_delay + ramp} {vddl})

* reference through a bench pmos mirror from vdd, fed once vdd passes about 1 V; the feed's
* current falls to zero as its node nears ground, so that no Newton iterate can pull the node
* far below it while the mirror is still off (a plain current source stopped the run at tt)
bbias refsource 0 i = 5u * min(max((time - 0.3 * ramp) / (0.7 * ramp), 0), 1)
+ * tanh(max(v(refsource), 0) / 0.1)
rrefsource refin refsource 10k
xrefin refin refin vdd vdd sg13_hv_pmos w=10u l=2u ng=2
crefin refin vdd 1p
xrefout irefa refin vdd vdd sg13_hv_pmos w=10u l=2u ng=2
viref irefa iref 0
crefout irefa vdd 1p

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

* code 63 and cathodic from vddl, shorting off
vlow low 0 0
xdrivers vddl vddl vddl vddl vddl vddl vddl low low d0 d1 d2 d3 d4 d5 cathodic anodic shorting
+ vddl 0 drivers

* out held at vdd/2 as vdd rises, anodic current reads positive
vout out 0 pwl(0 0 {ramp} {vdd / 2})
rret ret half 100
vhalf half 0 pwl(0 0 {ramp} {vdd / 2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vdd) v(vddl) i(vout) i(viref) i(vvdd) v(xdut.vcn) v(xdut.cath) v(xdut.anod) v(xdut.short)
* steps of 20 ns at most: with steps of up to 100 ns the bias's regenerative start inside the
* ramp stopped the run at slow
tran 20n $&stop 0 20n
wrdata startup.txt v(vdd) v(vddl) i(vout) i(viref) i(vvdd) v(xdut.vcn) v(xdut.cath) v(xdut.anod) v(xdut.short)
.endc
.end
