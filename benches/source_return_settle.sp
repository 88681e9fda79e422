mimsy source_return, time for the dummy's channel to reach vdd at the anodic edge

.csparam vhigh = {vdd - 0.1 * 0.25}
.csparam vmid = {vdd / 2}

vvdd vdd 0 {vdd}

* gate line and input drain at their levels in the running source
vpin pin 0 {vdd - 1.0}
vxin xin 0 {vdd - 0.25}

* anodic enable with 2 ns edges at 20 ns
vanod anod 0 pwl(0 0 20n 0 22n {vdd})
vanodb anodb 0 pwl(0 {vdd} 20n {vdd} 22n 0)

xdut vdd pin xin anod anodb source_return

.control
set num_threads=1
option numdgt=9
tran 0.01n 100n
meas tran edge_s when v(anod)=$&vmid rise=1
meas tran reached_s when v(xdut.chan)=$&vhigh rise=1
let settle_ns = (reached_s - edge_s) * 1e9
print settle_ns
.endc
.end
