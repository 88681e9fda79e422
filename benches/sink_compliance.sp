mimsy channel, sink output compliance at full scale

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/reference.inc"
.include "$ROOT/benches/drivers.inc"
.include "$ROOT/benches/return.inc"

.csparam vtop = {vdd - 0.5}
.csparam vstep = {(vdd - 1) / 40}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* code 63, cathodic
vin0 in0 0 {vddl}
vin1 in1 0 {vddl}
vin2 in2 0 {vddl}
vin3 in3 0 {vddl}
vin4 in4 0 {vddl}
vin5 in5 0 {vddl}
vincath incath 0 {vddl}
vinanod inanod 0 0
vinshort inshort 0 0

xdrivers in0 in1 in2 in3 in4 in5 incath inanod inshort d0 d1 d2 d3 d4 d5 cathodic anodic shorting
+ vddl 0 drivers

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

* output swept, anodic current reads positive
vout out 0 {vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* XMouts and XMoutc in the extracted sink_core, whose fingers layout/merge.py joins; Magic
* numbers the devices afresh, so a new layout renumbers them, and a --schematic run needs
* xmouts and xmoutc instead
set outs = ( x2 )
set outc = ( x28 )
set device = ".nsg13_hv_nmos[ibe]"
save v(out) i(vout)
foreach finger $outs $outc
  save @n.xdut.xsink.xcore.$finger$device
end
dc vout 0.5 $&vtop $&vstep

* body currents of both output cascodes, out of the bulk terminal
let voltage = v(out)
let current = i(vout)
let body_outs = 0 * voltage
let body_outc = 0 * voltage
foreach finger $outs
  let body_outs = body_outs - @n.xdut.xsink.xcore.$finger$device
end
foreach finger $outc
  let body_outc = body_outc - @n.xdut.xsink.xcore.$finger$device
end

* a renumbered layout must not probe other devices: the probed devices must have their
* cascode's total width and length, or the run stops
let outs_w = 0
let outs_l = 0
foreach finger $outs
  let outs_w = outs_w + @n.xdut.xsink.xcore.{$finger}.nsg13_hv_nmos[w]
  let outs_l = outs_l + abs(@n.xdut.xsink.xcore.{$finger}.nsg13_hv_nmos[l] - 0.5e-6)
end
let outc_w = 0
let outc_l = 0
foreach finger $outc
  let outc_w = outc_w + @n.xdut.xsink.xcore.{$finger}.nsg13_hv_nmos[w]
  let outc_l = outc_l + abs(@n.xdut.xsink.xcore.{$finger}.nsg13_hv_nmos[l] - 0.6e-6)
end
let probe_error = abs(outs_w / 1000e-6 - 1) + abs(outc_w / 600e-6 - 1) + (outs_l + outc_l) / 1e-6
if probe_error > 1e-3
  echo body-current probes do not match XMouts and XMoutc
  quit 1
end
wrdata compliance.txt voltage current body_outs body_outc
.endc
.end
