mimsy channel, operating points from dc supplies and a plain reference

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/drivers.inc"
.include "$ROOT/benches/electrode.inc"

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* plain 5 uA reference into the pin, 1 Gohm across it
iiref vdd iref 5u
riref vdd iref 1g

* idle, the code set by the gains from the control block, every input through a
* standard-cell driver
ebit0 in0 0 vddl 0 0
ebit1 in1 0 vddl 0 0
ebit2 in2 0 vddl 0 0
ebit3 in3 0 vddl 0 0
ebit4 in4 0 vddl 0 0
ebit5 in5 0 vddl 0 0
vcath incath 0 0
vanod inanod 0 0
vshort inshort 0 0
xdrivers in0 in1 in2 in3 in4 in5 incath inanod inshort d0 d1 d2 d3 d4 d5 cathodic anodic shorting
+ vddl 0 drivers

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

* the dc path that a testbench with an open lead must give out, switched in with the fault
rpath out ret 1e18

.control
set num_threads=1

* gmin and source stepping as usual, but no transient fallback, so that a point that does not
* converge stops the run. code 0 is what a sequencer in d_cosim gives at time zero
optran 1 1 1 0 1u 0
let worst = 0
let open_low = 1e3
let open_high = 0
foreach code 0 1 21 63
  alter ebit0 gain = floor($code / 1) % 2
  alter ebit1 gain = floor($code / 2) % 2
  alter ebit2 gain = floor($code / 4) % 2
  alter ebit3 gain = floor($code / 8) % 2
  alter ebit4 gain = floor($code / 16) % 2
  alter ebit5 gain = floor($code / 32) % 2

  * electrode on out
  alter rel = 1k
  alter rpath = 1e18
  op
  let leak = abs(i(vel))
  if leak > const.worst
    let const.worst = leak
  end
  destroy

  * lead open; both outputs are off, so out's only dc path is the testbench's 1 Gohm
  alter rel = 100g
  alter rpath = 1g
  op
  let level = v(out)
  if level < const.open_low
    let const.open_low = level
  end
  if level > const.open_high
    let const.open_high = level
  end
  destroy
end

* largest current into the electrode from the idle channel, and out's level with the lead open
let idle_leakage_na = const.worst * 1e9
let open_lead_out_low_v = const.open_low
let open_lead_out_high_v = const.open_high
print idle_leakage_na open_lead_out_low_v open_lead_out_high_v
.endc
.end
