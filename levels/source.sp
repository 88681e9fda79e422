.subckt source vdd vss pin out turn anod anodb vrp vpb vnb vcna
xcore vdd vss pin xin gin xout gamp out anod anodb xturn gturn turn source_core
xinput vdd vss xin vrp gin vpb vnb vcna aux_p
xturn vdd vss xturn vrp gturn vpb vnb vcna aux_p
xoutput vdd vss xout vrp gamp vpb vnb vcna aux_p
xreturn vdd pin xin anod anodb source_return
.ends source
