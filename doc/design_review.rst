Design review
=============

The plan was reviewed before any circuit existed. Each finding below was worked as a failing
case against the plan and the kit's model files, and the plan carries its fix. The last column
names the bench, test or run that covers the case now, or the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 22 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - blocks charge
     - A 10 MOhm shunt across the 5 uA bench reference adds about 0.22 uA, so full scale is
       4 to 5 % high and each phase misses 3 % before any other error.
     - 1 GOhm across the reference (at most 0.05 %), and a reference line in the charge budget.
     - channel bench (benches/channel.sp) prints iref_ua and each phase's charge at every
       corner.
   * - DR-2
     - blocks charge
     - Level-shift bias current returning through a regulated mirror drain adds to the mirror
       current, so the 1:20 output delivers 20 Idac + 19 Ils and current at code 0.
     - No DC current other than the mirror's own enters a regulated drain. The level shifts of
       aux_n and aux_p are source followers whose gates sense the drains.
     - linearity bench at code 0 and 63, both phases (offset at code 0 and endpoint gain).
   * - DR-3
     - blocks balance
     - Matching budgeted at gm/I of 8 /V while headroom assumed 0.15 V puts the mirrors in
       triode, where amplifier offset moves the ratio and the balance sigma reaches 1.2 %.
     - One operating point at gm/I near 13 /V, drains at the fast corner's saturation voltage
       plus 50 mV, areas recomputed.
     - stability bench lists out and every regulated drain against its target. balance bench
       with 30 samples at every corner. ``make operating-points`` lists vds - vdsat and gm/Id
       of every mirror device at tt, slow, fast and ss 3.0 V 85 C
       (doc/notes/operating-points.md).
   * - DR-4
     - costs charge and model agreement
     - A code change on the same edge as the cathodic enable, or the first pulse after reset,
       loses 1.2 to 1.6 % of cathodic charge while the gate lines fill.
     - Start latches the code, and a settle state precedes the cathodic phase. Its default is
       now 32 cycles, set by case R2-1 below.
     - channel bench (start on the first idle cycle after reset, every corner). channel_code1
       bench for the 63 to 1 change (case R2-1 below). The channel run with the start 20 us
       later (doc/notes/code1-settling.md). The sequencer's self-checking bench is not built
       yet and stands in signoff/pending.
   * - DR-5
     - costs flatness
     - At out = vdd - 0.5 V the sink's output cascode holds about 2.9 V, and impact
       ionisation sends 0.1 to 0.5 % of the current to the substrate past the regulation.
     - A plain-biased second cascode (XMouts in sink_core) above the regulated one.
     - sink_compliance prints the output cascodes' body current at every corner.
   * - DR-6
     - blocks phase_margin
     - The electrode passes almost no DC current, so an AC bench's operating point pulls out to
       a rail and the margin measure fails.
     - The stability bench holds out at each target through a 100 H inductor and checks out
       and every regulated drain before it prints.
     - stability bench at every corner.
   * - DR-7
     - blocks supply_current
     - Subtracting the output current in both phases gives a negative cathodic figure, and iref
       was counted twice.
     - Supply current is the vdd and vddl current with iref once, less the output current in
       the anodic phase only.
     - supply bench at tt. tests/test_measure.py checks equal phases at code 0, a negative
       result failing and the worse phase taken in either order.
   * - DR-8
     - blocks phase_margin
     - At code 1 the input-side cascode pole is near 60 MHz, so an uncompensated folded
       cascode near 300 MHz of GBW leaves about 10 degrees.
     - A 0.25 pF cap_cmim at each amplifier output, for a GBW near 30 MHz.
     - stability bench at codes 1 and 63 on every loop, every corner.
   * - DR-9
     - blocks dnl
     - The kit draws a width error once an instance, so a binary group written with m= shares
       one draw and DNL sigma nears 0.31 LSB.
     - One device instance a unit, 1 um wide and 20 um long (cells/gen_dac.py).
     - linearity with 30 samples at every corner. tests/test_gen_dac.py checks 63 unit
       instances and no m=.
   * - DR-10
     - costs CI time
     - A fault caught by a mismatch row reruns 90 samples.
     - Faults aim at short benches. One linearity sample is timed before the mismatch rows run
       in CI.
     - doc/notes/cpu-time.md, and the planted fault on sink_flatness.

Second review
-------------

A second reading of the plan gave two more cases. Each was checked with the shortest
simulation that shows it, and both held.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 22 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - blocks charge at low codes
     - Reset clears the code, so both mirror gate lines drift off. A pulse at code 1 must
       refill them from the 0.5 uA DAC current, which takes up to 23.9 us (ss, 3.6 V, 85 C)
       for the sink. With the 5 us settle the cathodic phase delivered 0.377 nC, 24.5 % low
       (tt). A change from 63 to 1 starts the sink 45 to 65 % high, but it is within 5 %
       after 5 us and costs 0.7 % of charge.
     - The settle state's default is 32 cycles, a third above the worst settling seen
       (doc/notes/code1-settling.md).
     - channel_code1 bench (code 1 after reset, then 63, then 1 again), project row
       charge_code1 at every corner.
   * - R2-2
     - blocks the discharge path
     - No bench asserts shorting, so a shorting switch that never closes passes every row.
     - A shorting bench charges the electrode to 0.3 V, asserts shorting through its level
       shifter and infers the switch resistance from the discharge current. The return
       resistor is outside the discharge loop, so the figure is the electrode voltage over
       the current, less 1 kOhm.
     - shorting bench, project row shorting_switch (at most 250 Ohm) at every corner.

Review of the first cut
-----------------------

The first whole channel was reviewed once more against its netlists and runs, with runs of
its own on cases that the benches did not hold. Each case below held.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 22 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-11
     - blocks balance
     - Every MOS instance also draws its length once with a sigma of 3 nm, whatever its area.
       On the 1.2 um PMOS mirrors that alone was about 0.3 % of current for each of the
       turnaround and the source output, beside the threshold terms of the sink input and the
       turnaround. The balance sigma came out at 0.87 % and sample 11 at 2.47 to 2.57 %.
     - PMOS mirror devices at 2.4 um, sink mirror at 5.6 um, both at the first cut's widths,
       after a one-group-at-a-time sensitivity run (doc/notes/balance-mismatch.md).
     - balance, 30 samples at every corner. charge_code1, startup, the operating-point listing
       and stability again with the larger gate lines.
   * - DR-12
     - blocks start-up
     - The bias's cascode gate vcn feeds the branch that makes vpb, whose cascode gate is vcn
       again, so the block can sit with no current. At the slow corner it stayed there.
     - XMsu from vdd to vcn, gated by iref, which the reference lifts only while the bias is
       dead (doc/notes/bias-startup.md).
     - row startup at every corner. One run with vddl 100 us late.
   * - DR-13
     - costs charge balance
     - The disabled sink's cascode gate sat at vss, so on enable nothing flowed for 0.3 us and
       then the sink overshot to 696 uA. Cathodic charge was 0.73 % low against 0.12 % for the
       anodic phase.
     - An enable kick capacitor on each cascode gate, and a MOS dummy on each mirror gate line
       that returns the charge the output device gives the line as it leaves triode
       (doc/notes/phase-turn-on.md). The plan's gate held just below its on level leaked into
       the electrode and still slewed.
     - project rows phase_imbalance (at most 0.2 %) and phase_imbalance_stretch (0.1 %) on
       the channel bench at every corner. charge_code1 for code 1.
   * - DR-14
     - costs CI time
     - The linearity staircase cost 200 to 300 CPU s a sample and most of CI's CPU time. CI
       took 34.5 to 61 minutes on 8 cores.
     - A linearity bench of quasi-static staircases from power-up, at about a sixth of the
       cost, with every code of both phases on transistors through the drivers and level
       shifters; the sink core's fingers joined in the channel benches
       (doc/notes/linearity-staircase.md, doc/notes/cpu-time.md).
     - ``.ci/run`` prints its own wall and CPU time.
   * - DR-15
     - makes a figure untrue
     - The anodic charge window ran 1 us past the anodic enable's fall, into the shorting
       phase, and counted the electrode's discharge.
     - Every phase window ends at the next enable's rise (measure/transient.py).
     - tests/test_measure.py: a pulse with 400 uA of discharge after the anodic phase must
       keep its anodic charge.
   * - DR-16
     - costs balance once drawn
     - In the drawn 1:20 sink, 1 ohm of source wiring that only the output sees moves its
       current by 0.8 %, and a capacitance-only extraction does not show it.
     - Output and input sources tied at one point with wide metal, the difference worked out
       from the drawn metal (doc/notes/sink-source-line.md).
     - the layout note, balance on the extracted sink.
   * - DR-17
     - makes a figure untrue
     - The shorting bench took the open switch's leakage at code 0, where between real pulses
       the code stays latched.
     - The leakage is taken with code 63 held.
     - shorting bench at every corner.

Cases found in the revision
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 22 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - blocks charge at low codes
     - With the longer mirrors the gate lines about doubled. After reset the code was 0 and
       both lines drifted off, so code 1 needed 59 to 69 us to settle in the sink and a
       32-cycle settle left code 1 13.6 % low (channel_code1 at tt).
     - Reset leaves code 1 in the DAC, and a start at amplitude 0 is ignored, so the lines
       never drift off. The worst change is then 63 to 1, 21 us (doc/notes/code1-settling.md).
     - charge_code1 at every corner.
   * - R3-2
     - costs charge at full scale
     - Each output device gives part of its channel charge to the shared mirror gate line as
       its drain leaves the rail, a 60 to 70 % overshoot once the phase starts fast. A
       capacitor that returns a fixed charge broke code 1 (14.5 % low).
     - The MOS dummies of DR-13, whose charge scales with the code.
     - phase_imbalance, charge and charge_code1 at every corner.
   * - R3-3
     - costs supply current
     - With vdd up and vddl absent, the level-shifter latches have no defined state and their
       output inverters draw 1.7 to 4.9 mA from vdd. No enable is asserted.
     - Two weak keepers from the bias lines in each level shifter settle the latch with its
       output low; the channel then draws 126 to 127 uA without vddl
       (doc/notes/bias-startup.md).
     - startup bench with vddl 100 us late, run once at each corner (doc/notes/bias-startup.md).
   * - R3-4
     - makes rows unmeasured
     - With the sink core's fingers joined, the linearity bench's operating point at code 0
       failed at slow (gmin stepping, source stepping and the transient fallback all
       stopped), and the startup bench stopped at tt, 7.6 us into the ramp, at its reference
       feed.
     - The linearity, channel and channel_code1 benches start from zero supplies with a
       reference that gives no current above vdd and 1 pF on its line; the start-up feed's
       current stops at ground (doc/notes/operating-point-convergence.md,
       doc/notes/bias-startup.md).
     - linearity, channel, channel_code1 and startup at every corner, none by the transient
       fallback.
   * - R3-5
     - leaves dnl and inl open
     - Seven of the 90 linearity runs (slow samples 1, 23, 24, 26, 27 and 30, fast sample
       28) stop a few ns after a code edge, where a Newton iterate ends in nan.
     - Open. The attempts are in doc/notes/linearity-staircase.md.
     - dnl and inl in signoff/pending.
   * - R4-1
     - hides a model error
     - The phase edges are near steps (10 to 90 % within 0.5 ns, 3.7 to 10 ns after the
       enable), with the kick of DR-13 on top. A delay and time constant taken from the 10 and
       90 % crossings alone would leave out the charge of that kick.
     - The model's delay at each edge is set so that the delayed first-order step moves the
       same charge as the transistors' edge (doc/notes/model.md).
     - model_agreement at every corner; tests/test_model_fit.py recovers a known delay and
       time constant.
   * - R4-2
     - makes the model unmeasured
     - The model's edge bench, at steps of up to 100 ns, stopped with "timestep too small" at
       node irefa 1.9 us into the power-up, on the copy with the planted open DAC unit.
     - Corners every 20 ns through the first 3 us, as in the linearity bench, and every 2 ns
       for 200 ns after each enable edge (benches/model_edges.sp).
     - model bench at every corner, and the fault dac_msb_unit_open.
   * - R4-3
     - makes the logic unknown
     - With start unknown while the sequencer is idle, the RTL stays idle, but the netlist
       mapped onto sg13g2_stdcell takes an unknown state that only reset clears.
     - start and amplitude must be driven from the release of reset on (datasheet, sequencer
       timing). The reset test drives them from the cycle before release.
     - reset test, RTL and gate level (doc/notes/sequencer-bench.md).
   * - R4-4
     - breaks the pulse timing
     - A width parameter of 0 makes the counter load all ones, so that state runs the
       counter's whole range (128 cycles at the default widths) in place of none.
     - The RTL refuses a width below one cycle at elaboration.
     - tests/test_sequencer_widths.py for each of the six widths.
   * - R4-5
     - none found
     - Shorting is asserted on the edge that ends the anodic phase, with no gap, so the
       switch closes while the source current decays (a turn-off delay and time constant of
       about 1 to 2.5 ns each in the fitted model, under 0.01 % of the phase charge).
     - None. The phase window ends at that edge, so the decay is not counted as phase
       charge, and the electrode takes the remainder as in any discharge.
     - channel and model benches at every corner.
   * - R4-6
     - leaves timing unchecked
     - The flow platform's copy of the sg13g2_stdcell Liberty is an older revision than the
       PDK's, and the stock flow repairs one corner.
     - The flow names the PDK's slow and fast files in CORNERS, with a hold margin of 0.1 ns
       (doc/notes/sequencer-flow.md).
     - flow_violations, flow_setup_slack and flow_hold_slack.

Review of the drawn core
------------------------

The landed design with the drawn dac, sink core and aux_n was reviewed against its runs and
against testbenches that a user would write. Each case below held.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 22 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-18
     - costs the output range
     - Each phase started with a spike of about 10 ns, to 1078, 1032 and 1147 uA cathodic and
       1025, 948 and 941 uA anodic at tt, slow and fast. The disabled output device's drain
       sat at the rail and was charged from out through the cascode, and the gate kick
       overshot the cascode's on level. At ss, 3.0 V and 85 C with out ending at 0.52 V the
       spike drove out to 0.37 V. The earlier measure read records with 20 ns steps and saw at
       most 4.6 %.
     - A drain kick capacitor on each output's xout, smaller gate kicks and faster, smaller
       line dummies, so that no charge is drawn from out (doc/notes/phase-turn-on.md). The
       landing of the cascode gate is set by charge, so it depends on the enables' edge rate;
       the level shifter's present edges have about 3 ns of margin towards slower edges.
     - project row turn_on_peak (at most 10 %) on the channel bench at every corner, whose
       measure fails a record with steps over 1 ns near an edge; each phase's deviation from
       100 ns on is printed.
   * - DR-19
     - blocks a user's first testbench
     - With dc supplies from time zero and a plain 5 uA reference, the operating point failed
       by every method at slow and at ss, 3.6 V and -20 C. A sequencer in d_cosim gives code 0
       there, where the DAC takes no current and the regulated input side of the source has no
       state but that of its leakage.
     - cells/keepalive.sp draws about 10 nA out of the DAC line at code 0 only
       (doc/notes/operating-point-convergence.md). An out left open while the channel is
       idle still has no dc state, and the datasheet asks a testbench for a dc path on out.
     - project row idle_leakage on benches/plain_op.sp, operating points at codes 0, 1, 21
       and 63 with the transient fallback off, at every corner; the crossings once.
   * - DR-20
     - costs balance once drawn
     - In the 1:20 PMOS source, 1 ohm of vdd wiring that the output sees and the turnaround
       does not moves the anodic current by about 0.8 % against the cathodic.
     - Input, turnaround and output sources tied to vdd at one point with wide metal, the
       paths worked out from the drawn metal (doc/notes/source-supply-line.md).
     - the layout note, balance on the extracted source core.
   * - DR-21
     - blocks dnl and inl
     - 7 of 90 linearity runs stopped in ngspice a few ns after a code edge, in both phases'
       staircases of a sample at the same instant. A Newton step across the latch flip drove
       the code lines, which carry only the steering switches' gates, to tens of volts and
       then to nan, since the kit's PSP models have no limiting of the update.
     - 1 pF cap_cmim on each code line between the level shifters and the DAC, found by
       bisection on copies of the stopped runs (doc/notes/linearity-staircase.md).
     - linearity, 30 samples at every corner, every run measured.

Review of the extensions
------------------------

The plan for two channels on one bias and for the active charge-balance loop was read against
the specification, the plan and the landed netlists, and each case below was worked by hand.
None of these parts is built yet, so the last column names the part that will cover each.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 22 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-22
     - blocks the loop's residual row
     - With a comparator offset of 0.5 mV, a trim step of 0.49 mV and the 19 pC that the
       electrode's shunt removes during a pulse, a sign loop settles up to 0.99 mV from zero,
       and the shorting leaves about 0.65 of the residual for the next sense.
     - 6-bit trim of 0.25 mV a step, offset at most 0.25 mV on capacitors of at least 2 pF,
       the residual judged rather than the current ratio.
     - not built: the comparator offset row over 30 samples and the residual row.
   * - DR-23
     - blocks balance in ordinary use
     - At code 3 the trim range is about 0.37 mV on 100 nF, so every decision has one sign
       and the register reaches an end stop, and back at code 63 the first pulse is up to
       3.4 % off balance.
     - The register moves only at codes of 32 or more; an end-stop flag is an output.
     - not built: the sequencer's testbench cases for the loop.
   * - DR-24
     - blocks crosstalk once drawn
     - 0.25 mV between the reference's sources and a DAC's unit sources moves that DAC by
       0.1 %, and 630 uA drops that across 0.4 ohm of shared ground.
     - The reference and the DAC's unit sources on a quiet ground joined to vss at the bias.
     - not built: the pair's crosstalk bench and balance with the wire resistance.
   * - DR-25
     - blocks the loop's residual row
     - A strobe on the edge that raises shorting races the switch's charge, and an offset
       stored during the anodic phase is stored 63 mV away from its compare level.
     - A sense state of 3 cycles: auto-zero at ret, compare and strobe, shorting a cycle
       later.
     - not built: the sequencer's testbench and the comparator bench.
   * - DR-26
     - makes the crosstalk figure untrue
     - An aggressor repeating full-scale pulses keeps its code, so its code change never
       falls inside the victim's phase.
     - The aggressor alternates between codes 1 and 63, with starts placed so that its code
       change and each enable edge fall inside the victim's phase.
     - not built: the pair's crosstalk bench.

Review of the drawn source side
-------------------------------

The rows below are the findings of the design review's section "Review of the drawn source
side", on the channel with the sink and the source drawn whole. Its cases came from runs
outside the project's benches, among them the stability bench's own generator with each loop
broken in the states and at the codes that the bench left out.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 22 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-27
     - failed a binding row in an unbenched state
     - The sink's input loop at code 1 had 21 degrees of phase margin in the anodic phase and
       idle, and the source's input loop 32 degrees in the cathodic phase and idle, at tt,
       slow and fast. Outside its phase each return's off switch tied the dummy's 1.5 pF to
       xin, and the bench broke each input loop only in its own phase.
     - Each return's off switch is a weak device of about 70 kohm (49 to 108 kohm over the
       corners), behind which the loop no longer sees the dummy; both returns redrawn
       (doc/notes/input-loop-states.md). The input loops now read at least 65.58 degrees
       outside their own phase (srcin, fast; .ci/run on commit fbb98dd).
     - phase_margin on the stability bench, which breaks every loop in every state that
       closes it at codes 0, 1 and 63, every corner; charge_code1 and turn_on_peak.
   * - DR-28
     - failed a binding row at code 0
     - At code 0 a keep-alive of about 8 nA left the always-on loops at 10.8 degrees (source
       input), 20 degrees (sink input) and 30 degrees (turnaround) at tt.
     - At code 0 the channel draws about 1 uA through its input sides and clears both phase
       enables, in the level shifters' output stages, so the loops stay closed with at least
       the margin of code 1 and no phase reaches the electrode (doc/notes/code-zero.md).
     - phase_margin at code 0 in every state, with the measure failing a phase at code 0
       whose enables rise or whose output carries current; plain_op at code 0; dnl and inl
       with code 0 as an endpoint.
   * - DR-29
     - makes the phase start depend on the enables' edges
     - The level shifter's rising output leads its falling one, so both enables of a phase
       are high for a few ns at each edge, and the kicks were sized inside that race.
     - Break before make at the enables, kicks sized again, the phase's end checked.
     - not built: turn_on_settle and the run with the shifter's output stage at half and at
       twice its width.
   * - DR-30
     - blocked a user's fault testbench
     - With a switch between out and the electrode open from time zero, the operating point
       at tt failed by every method including the transient fallback.
     - Out is the only node without a state of its own: both outputs are off and the
       shorting switch is open, so its level is the outputs' leakage. The open-lead deck now
       converges at tt, slow and fast, but a point with out held by leakage alone converges
       by chance, so the datasheet asks for a dc path of 1 Gohm or less on out
       (doc/notes/operating-point-convergence.md).
     - plain_op opens the lead at codes 0, 1, 21 and 63 with 1 Gohm from out to ret, every
       corner; benches/open_lead.sp (make open-lead) outside CI.
   * - DR-31
     - costs charge at low codes
     - The kicks are set by vdd, not by the code, so at code 1 each phase started late and
       the phases differed by 0.62 % at tt.
     - A row of its own.
     - not built: phase_imbalance_code1.
   * - DR-32
     - makes the model's records untrue at low codes
     - The model's edge delay was fitted at code 63, so its code-1 charge is optimistic.
     - A charge deficit that depends on the code in the model's edges.
     - not built: the row comparing the model's code-1 pulse with the transistors'.
