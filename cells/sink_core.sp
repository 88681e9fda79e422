.subckt sink_core vdd vss nin xin gin xout gamp out cath cathb vcs

* input side, regulated at xin
XMin xin nin vss vss sg13_hv_nmos w=154u l=5.6u ng=8 $ 862 um2 at gm/id 10 for 31.5 uA, long for the balance sigma
XMinc nin gin xin vss sg13_hv_nmos w=40u l=0.5u ng=4

* 1:20 output, regulated at xout
XMout xout nin vss vss sg13_hv_nmos w=3080u l=5.6u ng=160 $ twenty input devices, 17250 um2
XMoutc mid gout xout vss sg13_hv_nmos w=600u l=0.6u ng=40 $ vdsat near 0.15 V at 630 uA

* plain second cascode, takes the high drain voltage off the regulated one
XMouts out vcs mid vss sg13_hv_nmos w=1000u l=0.5u ng=40 $ a few mV in triode at out = 0.5 V

* cathodic enable, cascode gate to vss when off
XMsn gamp cath gout vss sg13_hv_nmos w=10u l=0.45u ng=2
XMsp gamp cathb gout vdd sg13_hv_pmos w=20u l=0.4u ng=2
XMoff gout cathb vss vss sg13_hv_nmos w=4u l=0.45u

* enable edge charge: the amplifier slews gout at about 2 V/us, so the enable edge lifts gout
* and xout to their on levels. Without xout's kick the output device's drain charge is drawn
* from out through the cascodes within a few ns, a 70 % spike at the electrode.
XCkick gout cath cap_cmim w=17u l=17u $ 0.44 pF, gout lands near its on level with the amplifier's 0.25 pF from its rail
XCdrain xout cath cap_cmim w=58u l=22.5u $ 1.96 pF, drawn as two plates
.ends sink_core
