.subckt enable_shifter vdd vddl vss in out outb vnb vpb clear clearb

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

* output stages, a nor of xb and clear and a nand of x and clearb, so that clear holds out low
* and outb high while the latch follows its input. The clear devices in series are four times
* the width of the latch-driven ones, which are a quarter wider than a plain inverter's, so
* the edges into the enables' loads keep their rate and the latch nodes gain little load
* sized for about 1 pF within a few ns
XMN3 out xb vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XMP3 out xb pullup vdd sg13_hv_pmos w=12.5u l=0.4u ng=2
XMP3c pullup clear vdd vdd sg13_hv_pmos w=48u l=0.4u ng=8
XMN3c out clear vss vss sg13_hv_nmos w=1u l=0.45u
XMN4 outb x pulldown vss sg13_hv_nmos w=5u l=0.45u ng=2
XMN4c pulldown clearb vss vss sg13_hv_nmos w=20u l=0.45u ng=4
XMP4 outb x vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
XMP4c outb clearb vdd vdd sg13_hv_pmos w=2u l=0.4u

* the nodes inside the series pairs float between two off devices at code 0, where a transient
* step took them beyond the rails and the run stopped; weak devices hold them at their rails
XMkeepu pullup vss vdd vdd sg13_hv_pmos w=0.3u l=40u $ about 0.7 uA
XMkeepd pulldown vdd vss vss sg13_hv_nmos w=0.3u l=40u
.ends enable_shifter
