.subckt bias vdd vss iref vcn vnb vcna vpb vcpa vcs vrn vrp

* reference, high-swing cascode; iref is also the dac gate line
XMref iref_s iref vss vss sg13_hv_nmos w=10u l=20u ng=10 $ ten dac units, 0.5 uA each
XMrefc iref vcn iref_s vss sg13_hv_nmos w=10u l=1u $ holds iref_s at the unit drain level

* start-up, off once running because iref sits about 0.7 V below vcn
* with no current the reference lifts iref towards vdd, which pulls vcn up
XMsu vdd iref vcn vss sg13_hv_nmos w=1u l=2u

* pmos line
XMpm pm_s iref vss vss sg13_hv_nmos w=10u l=20u ng=10 $ copies iref, 5 uA
XMpmc vpb vcn pm_s vss sg13_hv_nmos w=10u l=1u
XMpb vpb vpb vdd vdd sg13_hv_pmos w=10u l=2u ng=2 $ 1 uA per 2u/2u unit

* cascode gate for the dac and reference
XMcnp vcn vpb vdd vdd sg13_hv_pmos w=10u l=2u ng=2 $ 5 uA
XMcn vcn vcn vss vss sg13_hv_nmos w=1u l=7u $ long diode, vcn about 1.45 V

* nmos line for the amplifiers
XMnbp vnb vpb vdd vdd sg13_hv_pmos w=10u l=2u ng=2 $ 5 uA
XMnb vnb vnb vss vss sg13_hv_nmos w=5u l=2u $ 1 uA per 1u/2u unit

* amplifier cascode gates
XMcnap vcna vpb vdd vdd sg13_hv_pmos w=10u l=2u ng=2 $ 5 uA
XMcna vcna vcna vss vss sg13_hv_nmos w=1u l=2.5u $ about 1.1 V, sinks keep 0.3 V
XMcpan vcpa vnb vss vss sg13_hv_nmos w=5u l=2u $ 5 uA
XMcpa vcpa vcpa vdd vdd sg13_hv_pmos w=2u l=1.1u $ about vdd - 1.1 V

* sink second cascode gate, apart from vcpa so the output edges stay off the amplifiers
XMcsn vcs vnb vss vss sg13_hv_nmos w=5u l=2u $ 5 uA
XMcs vcs vcs vdd vdd sg13_hv_pmos w=2u l=1.1u $ about vdd - 1.1 V
XCcs vcs vss cap_cmim w=26u l=26u $ 1 pF against the cascode's gate-drain coupling

* mirror drain references
XMrnp vrn vpb vdd vdd sg13_hv_pmos w=10u l=2u ng=2 $ 5 uA
XRrn vrn vss vss rppd w=0.5u l=112u b=0 $ 58 kohm, 0.29 V, 50 mV above the sink mirror's vdsat at the fast corner
XMrpn vrp vnb vss vss sg13_hv_nmos w=5u l=2u $ 5 uA
XRrp vdd vrp vss rppd w=0.5u l=104u b=0

* wire loads
XCvcn vcn vss cparasitic c=50f
XCvrn vrn vss cparasitic c=20f
XCvrp vrp vss cparasitic c=20f
.ends bias
