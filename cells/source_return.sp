.subckt source_return vdd pin xin anod anodb

* the pmos mirror image of sink_return, for the pin line at the anodic edge
XMdummy chan pin chan vdd sg13_hv_pmos w=1302u l=2.4u ng=62 $ 0.39 of the output device, in its 21 um fingers

* channel to vdd while anodic, to the input drain level otherwise; the off switch is weak for
* the reason given in sink_return
XMon chan anodb vdd vdd sg13_hv_pmos w=40u l=0.4u
XMoff chan anod xin vdd sg13_hv_pmos w=0.3u l=2u $ 73 kohm, 53 to 107 kohm over the corners

.ends source_return
