.subckt sink vdd vss nin out cath cathb vrn vcs vpb vnb vcpa
xcore vdd vss nin xin gin xout gamp out cath cathb vcs sink_core
xinput vdd vss xin vrn gin vpb vnb vcpa aux_n
xoutput vdd vss xout vrn gamp vpb vnb vcpa aux_n
xreturn vss nin xin cath cathb sink_return
.ends sink
