.subckt aux_p vdd vss x ref out vpb vnb vcna

* source-follower level shift, no dc current into x or ref
XMsx ax vnb vss vss sg13_hv_nmos w=2u l=2u ng=2 $ 2 uA
XMlx vdd x ax vss sg13_hv_nmos w=4u l=1u $ drops x by about 1.3 V
XMsr ar vnb vss vss sg13_hv_nmos w=2u l=2u ng=2
XMlr vdd ref ar vss sg13_hv_nmos w=4u l=1u

* input pair
XMt tail vpb vdd vdd sg13_hv_pmos w=4u l=2u ng=2 $ 2 uA
XMix fx ax tail tail sg13_hv_pmos w=16u l=1u ng=2 $ weak inversion for gm
XMir fr ar tail tail sg13_hv_pmos w=16u l=1u ng=2

* folded cascode
XMfx fx vnb vss vss sg13_hv_nmos w=3u l=2u ng=2 $ 3 uA, 2 uA left for the cascode
XMfr fr vnb vss vss sg13_hv_nmos w=3u l=2u ng=2
XMcx out vcna fx vss sg13_hv_nmos w=2u l=1u ng=2
XMcr mr vcna fr vss sg13_hv_nmos w=2u l=1u ng=2
XMmr mr mr vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XMmx out mr vdd vdd sg13_hv_pmos w=4u l=2u ng=2

* compensation
XCc out vdd cap_cmim w=13u l=13u $ 0.25 pF, unity gain near 30 MHz
.ends aux_p
