mimsy channel, phase edges at full scale into the electrode

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"
.include "$ROOT/benches/electrode.inc"

* the run starts from zero supplies, whose operating point converges on its own
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddl vddl 0 pwl(0 0 1u {vddl})

* code 63; cathodic from 20 us to 30 us and anodic from 40 us to 50 us, 2 ns edges
vcode code 0 pwl(0 0 1u {vddl})
vincath incath 0 pwl(0 0 20u 0 20.002u {vddl} 30u {vddl} 30.002u 0)
vinanod inanod 0 pwl(0 0 40u 0 40.002u {vddl} 50u {vddl} 50.002u 0)
vinshort inshort 0 0
xdrivers code code code code code code incath inanod inshort d0 d1 d2 d3 d4 d5 cathodic anodic
+ shorting vddl 0 drivers

* corners every 20 ns through the first 3 us, where the bias starts, and every 2 ns for 200 ns
* after each enable edge hold the time step there; elsewhere the step may grow to 100 ns
vpace0 pace0 0 pulse(0 1u 0 1n 1n 8n 20n 150)
rpace0 pace0 0 1k
vpace1 pace1 0 pulse(0 1u 20u 1n 1n 1n 4n 50)
vpace2 pace2 0 pulse(0 1u 30u 1n 1n 1n 4n 50)
vpace3 pace3 0 pulse(0 1u 40u 1n 1n 1n 4n 50)
vpace4 pace4 0 pulse(0 1u 50u 1n 1n 1n 4n 50)
rpace1 pace1 0 1k
rpace2 pace2 0 1k
rpace3 pace3 0 1k
rpace4 pace4 0 1k

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(cathodic) v(anodic) i(vel) v(out)
tran 1n 60u 0 100n
wrdata model_edges.txt v(cathodic) v(anodic) i(vel) v(out)
.endc
.end
