.subckt sink_core vdd vss nin xin gin xout gamp out cath cathb vcs

* input side, regulated at xin
XMin xin nin vss vss sg13_hv_nmos w=154u l=5.6u ng=4 $ 862 um2 at gm/id 10 for 31.5 uA, long for the balance sigma
XMinc nin gin xin vss sg13_hv_nmos w=40u l=0.5u ng=2

* 1:20 output, regulated at xout
XMout xout nin vss vss sg13_hv_nmos w=3080u l=5.6u ng=80 $ twenty input devices, 17250 um2
XMoutc mid gout xout vss sg13_hv_nmos w=600u l=0.6u ng=20 $ vdsat near 0.15 V at 630 uA

* plain second cascode, takes the high drain voltage off the regulated one
XMouts out vcs mid vss sg13_hv_nmos w=1000u l=0.5u ng=20 $ a few mV in triode at out = 0.5 V

* cathodic enable, cascode gate to vss when off
XMsn gamp cath gout vss sg13_hv_nmos w=10u l=0.45u
XMsp gamp cathb gout vdd sg13_hv_pmos w=20u l=0.4u
XMoff gout cathb vss vss sg13_hv_nmos w=4u l=0.45u

* enable edge charge, so the phase starts within about 15 ns
* the amplifier slews the gate at about 2 V/us, so the kick lifts it to its on level instead
XCkick gout cath cap_cmim w=34u l=34u $ 1.74 pF

* the output device takes charge from the nin line as it leaves triode, a 60 % overshoot
* at full scale; mid falls by the plain cascode's overdrive at the same moment and hands it
* back, in proportion to the current from code 1 to 63
XCreturn nin mid cap_cmim w=58u l=58u $ 5.05 pF

* wire loads
XCnin nin vss cparasitic c=100f
XCxout xout vss cparasitic c=50f
XCgout gout vss cparasitic c=30f
XCmid mid vss cparasitic c=30f
XCout out vss cparasitic c=100f
.ends sink_core
