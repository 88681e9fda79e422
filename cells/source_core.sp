.subckt source_core vdd vss pin xin gin xout gamp out anod anodb xturn gturn turn

* input side, regulated at xin, sinks the dac current
XMin xin pin vdd vdd sg13_hv_pmos w=168u l=2.4u ng=8 $ 403 um2 at gm/id 10 for 31.5 uA, long against the length draw
XMinc pin gin xin vdd sg13_hv_pmos w=80u l=0.5u ng=4

* 1:1 turnaround into the sink input
XMturn xturn pin vdd vdd sg13_hv_pmos w=168u l=2.4u ng=8 $ equal to the input device
XMturnc turn gturn xturn vdd sg13_hv_pmos w=80u l=0.5u ng=4

* 1:20 output, regulated at xout
XMout xout pin vdd vdd sg13_hv_pmos w=3360u l=2.4u ng=160 $ twenty input devices, 8064 um2, in 21 um fingers so that a well tie lies within 20 um
XMoutc out gout xout vdd sg13_hv_pmos w=1000u l=0.5u ng=40 $ vdsat near 0.17 V at 630 uA

* anodic enable, cascode gate to vdd when off
XMsp gamp anodb gout vdd sg13_hv_pmos w=20u l=0.4u ng=2
XMsn gamp anod gout vss sg13_hv_nmos w=10u l=0.45u ng=2
XMoff gout anod vdd vdd sg13_hv_pmos w=8u l=0.4u

* enable edge charge, as in the sink
XCkick gout anodb cap_cmim w=16u l=16u $ 0.39 pF
XCdrain xout anodb cap_cmim w=29u l=29u $ 1.26 pF, sized with the drawn core's 0.67 pF of wiring on xout

.ends source_core
