.subckt keepalive vdd vss vnb idac c0 c1 c2 c3 c4 c5 zero nonzero

* at code 0 the dac takes no current. A loop regulating only leakage has no margin and no dc
* state to speak of, so about 1 uA is drawn out of idac at code 0 instead, which keeps every
* input loop at least as far open as at code 1. zero clears the phase enables, so this
* current never reaches the electrode.

* code 0 detect, a ratioed nor so that no node of it is left floating between off devices. Its
* load is held on by vss rather than biased from vpb: with a load of 0.1 uA the clear was
* decided so late in gmin stepping that the operating point at code 0 with a phase asked for
* did not converge
XMz detect vss vdd vdd sg13_hv_pmos w=0.3u l=40u $ about 0.7 uA
XMz0 detect c0 vss vss sg13_hv_nmos w=1u l=0.45u
XMz1 detect c1 vss vss sg13_hv_nmos w=1u l=0.45u
XMz2 detect c2 vss vss sg13_hv_nmos w=1u l=0.45u
XMz3 detect c3 vss vss sg13_hv_nmos w=1u l=0.45u
XMz4 detect c4 vss vss sg13_hv_nmos w=1u l=0.45u
XMz5 detect c5 vss vss sg13_hv_nmos w=1u l=0.45u

* keep-alive current, switched to idac at code 0 and held at vss otherwise
XMks keep vnb vss vss sg13_hv_nmos w=1u l=2u $ 1 uA, one 1u/2u unit on vnb
XMkon idac zero keep vss sg13_hv_nmos w=1u l=0.45u

* buffers for the enables' clear inputs
XMbn nonzero detect vss vss sg13_hv_nmos w=1u l=0.45u
XMbp nonzero detect vdd vdd sg13_hv_pmos w=2u l=0.4u
XMcn zero nonzero vss vss sg13_hv_nmos w=1u l=0.45u
XMcp zero nonzero vdd vdd sg13_hv_pmos w=2u l=0.4u
.ends keepalive
