.subckt keepalive vdd vss vnb idac c0b c1b c2b c3b c4b c5b

* at code 0 the dac takes no current, and the regulated input side of the source has no dc
* state but that of its leakage, so the operating point of a bench with dc supplies can fail.
* every bit off closes the series chain, and about 10 nA then flows out of idac; at any other
* code one switch is open and the chain carries leakage only
XMk0 idac c0b k0 vss sg13_hv_nmos w=1u l=0.45u
XMk1 k0 c1b k1 vss sg13_hv_nmos w=1u l=0.45u
XMk2 k1 c2b k2 vss sg13_hv_nmos w=1u l=0.45u
XMk3 k2 c3b k3 vss sg13_hv_nmos w=1u l=0.45u
XMk4 k3 c4b k4 vss sg13_hv_nmos w=1u l=0.45u
XMk5 k4 c5b k5 vss sg13_hv_nmos w=1u l=0.45u
XMks k5 vnb vss vss sg13_hv_nmos w=0.3u l=60u $ 10 nA, a two-hundredth of the 1u/2u unit on vnb
.ends keepalive
