.subckt shorting_switch vss vdd en enb out ret
* sets the on-resistance near the low end of the electrode range; 12 um gave 296 ohm at
* ss, 3.0 V and 85 C
XMN1 out en ret vss sg13_hv_nmos w=16u l=0.45u ng=4
* four times the nmos width because the hv pmos is weaker and carries the high end
XMP1 out enb ret vdd sg13_hv_pmos w=64u l=0.4u ng=8
.ends shorting_switch
