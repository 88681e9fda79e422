mimsy channel, idle with the lead open from time zero, sequencer in the loop

.include "$ROOT/levels/sink.sp"
.include "$ROOT/levels/source.sp"
.include "$ROOT/levels/mimsy.sp"
.include "$ROOT/benches/sequencer_drive.inc"
.include "$ROOT/benches/return.inc"

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
iiref vdd iref 5u
riref vdd iref 1g

xdut vdd vddl 0 iref d0 d1 d2 d3 d4 d5 cathodic anodic shorting out ret mimsy

* lead switch, open from time zero, then the electrode
slead out lead lead_control 0 lead_switch
vlead_control lead_control 0 0
.model lead_switch sw vt=0.5 vh=0.1 ron=100 roff=100g
vel lead eltop 0
rel eltop elmid 1k
cel elmid ret 100n
rleak elmid ret 1meg

.control
set num_threads=1

* the operating point at time zero, with the transient fallback off so that one that does not
* converge stops the run; out's only dc path is the outputs' leakage
optran 1 1 1 0 1u 0
op
let open_lead_out_v = v(out)
print open_lead_out_v
.endc
.end
