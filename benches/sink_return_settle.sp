mimsy sink_return, time for the dummy's channel to reach vss at the cathodic edge

.csparam vlow = {0.1 * 0.25}
.csparam vmid = {vdd / 2}

vvdd vdd 0 {vdd}

* gate line and input drain at their levels in the running sink
vnin nin 0 0.9
vxin xin 0 0.25

* cathodic enable with 2 ns edges at 20 ns
vcath cath 0 pwl(0 0 20n 0 22n {vdd})
vcathb cathb 0 pwl(0 {vdd} 20n {vdd} 22n 0)

xdut 0 nin xin cath cathb sink_return

.control
set num_threads=1
option numdgt=9
tran 0.01n 100n
meas tran edge_s when v(cath)=$&vmid rise=1
meas tran reached_s when v(xdut.chan)=$&vlow fall=1
let settle_ns = (reached_s - edge_s) * 1e9
print settle_ns
.endc
.end
