.subckt level_shifter vdd vddl vss in out outb vnb vpb

* input inverter on vddl
XMN0 inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* twice the nmos width to balance the weaker hv pmos at 1.08 V
XMP0 inb in vddl vddl sg13_hv_pmos w=2u l=0.4u ng=1

* input pair
* wide so it overpowers the latch pmos at ss, -20 C and vddl 1.08 V
XMN1 xb in vss vss sg13_hv_nmos w=4u l=0.45u ng=2
* wide so it overpowers the latch pmos at ss, -20 C and vddl 1.08 V
XMN2 x inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2

* cross-coupled latch
* narrow and long so the input pair wins
XMP1 xb x vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
* narrow and long so the input pair wins
XMP2 x xb vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1

* weak keepers from the bias settle the latch with the output low while vddl is absent,
* where both inputs are off and the latch would otherwise sit part-way, drawing current
XMkeepn x vnb vss vss sg13_hv_nmos w=1u l=10u $ about 0.2 uA
XMkeepp xb vpb vdd vdd sg13_hv_pmos w=1u l=10u $ about 0.1 uA

* output inverters
* sized for about 1 pF within a few ns
XMN3 out xb vss vss sg13_hv_nmos w=4u l=0.45u ng=2
* 2.5 times the nmos width for equal edges
XMP3 out xb vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
* sized for about 1 pF within a few ns
XMN4 outb x vss vss sg13_hv_nmos w=4u l=0.45u ng=2
* 2.5 times the nmos width for equal edges
XMP4 outb x vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
.ends level_shifter
