.subckt mimsy vdd vddl vss iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret

xbias vdd vss iref vcn vnb vcna vpb vcpa vcs vrn vrp bias

xls0 vdd vddl vss d0 c0 c0b vnb vpb level_shifter
xls1 vdd vddl vss d1 c1 c1b vnb vpb level_shifter
xls2 vdd vddl vss d2 c2 c2b vnb vpb level_shifter
xls3 vdd vddl vss d3 c3 c3b vnb vpb level_shifter
xls4 vdd vddl vss d4 c4 c4b vnb vpb level_shifter
xls5 vdd vddl vss d5 c5 c5b vnb vpb level_shifter
* code 0 clears both phase enables
xlscath vdd vddl vss cathodic cath cathb vnb vpb zero nonzero enable_shifter
xlsanod vdd vddl vss anodic anod anodb vnb vpb zero nonzero enable_shifter
xlsshort vdd vddl vss shorting short shortb vnb vpb level_shifter

xdac vdd vss iref vcn idac c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b dac
xkeep vdd vss vnb idac c0 c1 c2 c3 c4 c5 zero nonzero keepalive
xsource vdd vss idac out turn anod anodb vrp vpb vnb vcna source
xsink vdd vss turn out cath cathb vrn vcs vpb vnb vcpa sink
xshort vss vdd short shortb out ret shorting_switch

XCout out vss cparasitic c=200f

* steering gate loads
* The code lines carry only the dac switch gates (20 to 60 fF), and without a load a Newton
* iterate across a code edge runs them to tens of volts, so the transient stops in nan
* (doc/notes/linearity-staircase.md). Placed last so that every other device keeps its
* mismatch draw.
XCc0 c0 vss cap_cmim w=26u l=26u $ 1 pF
XCc0b c0b vss cap_cmim w=26u l=26u
XCc1 c1 vss cap_cmim w=26u l=26u
XCc1b c1b vss cap_cmim w=26u l=26u
XCc2 c2 vss cap_cmim w=26u l=26u
XCc2b c2b vss cap_cmim w=26u l=26u
XCc3 c3 vss cap_cmim w=26u l=26u
XCc3b c3b vss cap_cmim w=26u l=26u
XCc4 c4 vss cap_cmim w=26u l=26u
XCc4b c4b vss cap_cmim w=26u l=26u
XCc5 c5 vss cap_cmim w=26u l=26u
XCc5b c5b vss cap_cmim w=26u l=26u
.ends mimsy
