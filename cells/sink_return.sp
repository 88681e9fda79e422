.subckt sink_return vss nin xin cath cathb

* the output device gives the nin line part of its channel charge as its drain leaves vss at
* the cathodic edge; this device takes the same charge back as its channel drops from the
* input drain level to vss, in proportion at every code
XMdummy chan nin chan vss sg13_hv_nmos w=1097.25u l=5.6u ng=57 $ 0.36 of the output device, the share of its charge that the line gets with xout kicked to its level

* channel to vss while cathodic, to the input drain level otherwise
XMon chan cath vss vss sg13_hv_nmos w=60u l=0.45u ng=4 $ its channel inverts within the 2 ns that the drain kick takes

* the dummy's 1.5 pF hangs on xin through this switch, which must stay far above the 18 kohm
* of 1.5 pF at the input loop's crossover, else the loop's second pole falls to 4 MHz
XMoff chan cathb xin vss sg13_hv_nmos w=0.3u l=6u $ 72 kohm, 49 to 108 kohm over the corners, 20 fC of channel

.ends sink_return
