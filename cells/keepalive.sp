.subckt keepalive vdd vss vpb vnb idac c0 c1 c2 c3 c4 c5

* at code 0 the dac takes no current, and the regulated input side of the source has no dc
* state but that of its leakage, so the operating point of a bench with dc supplies can fail.
* about 10 nA is drawn out of idac at code 0 only

* code 0 detect, a ratioed nor so that no node of it is left floating between off devices
XMz zero vpb vdd vdd sg13_hv_pmos w=1u l=10u $ 0.1 uA load, a tenth of the 2u/2u unit
XMz0 zero c0 vss vss sg13_hv_nmos w=1u l=0.45u
XMz1 zero c1 vss vss sg13_hv_nmos w=1u l=0.45u
XMz2 zero c2 vss vss sg13_hv_nmos w=1u l=0.45u
XMz3 zero c3 vss vss sg13_hv_nmos w=1u l=0.45u
XMz4 zero c4 vss vss sg13_hv_nmos w=1u l=0.45u
XMz5 zero c5 vss vss sg13_hv_nmos w=1u l=0.45u

* keep-alive current, switched to idac at code 0 and held at vss otherwise
XMks keep vnb vss vss sg13_hv_nmos w=0.3u l=60u $ 10 nA, a two-hundredth of the 1u/2u unit on vnb
XMkon idac zero keep vss sg13_hv_nmos w=1u l=0.45u
.ends keepalive
