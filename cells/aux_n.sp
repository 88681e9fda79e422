.subckt aux_n vdd vss x ref out vpb vnb vcpa

* source-follower level shift, no dc current into x or ref
XMsx ax vpb vdd vdd sg13_hv_pmos w=4u l=2u ng=2 $ 2 uA
XMlx vss x ax ax sg13_hv_pmos w=2u l=1.6u $ lifts x by about 1 V
XMsr ar vpb vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XMlr vss ref ar ar sg13_hv_pmos w=2u l=1.6u

* input pair
XMt tail vnb vss vss sg13_hv_nmos w=2u l=2u $ 2 uA
XMix fx ax tail vss sg13_hv_nmos w=8u l=1u ng=2 $ weak inversion for gm
XMir fr ar tail vss sg13_hv_nmos w=8u l=1u ng=2

* folded cascode
XMfx fx vpb vdd vdd sg13_hv_pmos w=6u l=2u ng=2 $ 3 uA, 2 uA left for the cascode
XMfr fr vpb vdd vdd sg13_hv_pmos w=6u l=2u ng=2
XMcx out vcpa fx vdd sg13_hv_pmos w=4u l=1u ng=2
XMcr mr vcpa fr vdd sg13_hv_pmos w=4u l=1u ng=2
XMmr mr mr vss vss sg13_hv_nmos w=2u l=2u ng=2
XMmx out mr vss vss sg13_hv_nmos w=2u l=2u ng=2

* compensation
XCc out vss cap_cmim w=13u l=13u $ 0.25 pF, unity gain near 30 MHz
.ends aux_n
