mimsy channel, operating point of every mirror device at full scale and vdd/2

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"
.include "$ROOT/benches/return.inc"

.csparam vlogic = {vddl}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* code 63, enables set from the control block
vin0 in0 0 {vddl}
vin1 in1 0 {vddl}
vin2 in2 0 {vddl}
vin3 in3 0 {vddl}
vin4 in4 0 {vddl}
vin5 in5 0 {vddl}
vincath incath 0 0
vinanod inanod 0 0
vinshort inshort 0 0

xdrivers in0 in1 in2 in3 in4 in5 incath inanod inshort d0 d1 d2 d3 d4 d5 cathodic anodic shorting
+ vddl 0 drivers

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

* output held at vdd/2
vout out 0 {vdd / 2}

* device names follow the schematic, so run with --schematic once the core is drawn
.control
set num_threads=1
option numdgt=6

alter vincath dc = $&vlogic
op
let sink_in_margin_mv = 1e3 * (abs(@n.xdut.xsink.xcore.xmin.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsink.xcore.xmin.nsg13_hv_nmos[vdss]))
let sink_in_gm_id = @n.xdut.xsink.xcore.xmin.nsg13_hv_nmos[gm] / abs(@n.xdut.xsink.xcore.xmin.nsg13_hv_nmos[ids])
let sink_out_margin_mv = 1e3 * (abs(@n.xdut.xsink.xcore.xmout.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsink.xcore.xmout.nsg13_hv_nmos[vdss]))
let sink_out_gm_id = @n.xdut.xsink.xcore.xmout.nsg13_hv_nmos[gm] / abs(@n.xdut.xsink.xcore.xmout.nsg13_hv_nmos[ids])
print sink_in_margin_mv sink_in_gm_id sink_out_margin_mv sink_out_gm_id
destroy all

alter vincath dc = 0
alter vinanod dc = $&vlogic
op
let source_in_margin_mv = 1e3 * (abs(@n.xdut.xsource.xcore.xmin.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsource.xcore.xmin.nsg13_hv_pmos[vdss]))
let source_in_gm_id = @n.xdut.xsource.xcore.xmin.nsg13_hv_pmos[gm] / abs(@n.xdut.xsource.xcore.xmin.nsg13_hv_pmos[ids])
let turn_margin_mv = 1e3 * (abs(@n.xdut.xsource.xcore.xmturn.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsource.xcore.xmturn.nsg13_hv_pmos[vdss]))
let turn_gm_id = @n.xdut.xsource.xcore.xmturn.nsg13_hv_pmos[gm] / abs(@n.xdut.xsource.xcore.xmturn.nsg13_hv_pmos[ids])
let source_out_margin_mv = 1e3 * (abs(@n.xdut.xsource.xcore.xmout.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsource.xcore.xmout.nsg13_hv_pmos[vdss]))
let source_out_gm_id = @n.xdut.xsource.xcore.xmout.nsg13_hv_pmos[gm] / abs(@n.xdut.xsource.xcore.xmout.nsg13_hv_pmos[ids])
print source_in_margin_mv source_in_gm_id turn_margin_mv turn_gm_id source_out_margin_mv source_out_gm_id
.endc
.end
