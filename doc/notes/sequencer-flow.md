# Sequencer place and route

The pulse sequencer (rtl/sequencer.sv) is taken from RTL to a routed layout on ihp-sg13g2 by
the stock OpenROAD flow of this machine ($FLOW_HOME), and its routed layout is timed at the
slow and fast corners of sg13g2_stdcell. `bash flow/run.sh`, run from the project root,
does both and prints three figures. Every output goes to the folder named by SIGNOFF_DIR, or
to build/flow when it is unset.

| File | Contains |
|---|---|
| flow/config.mk | the flow's design configuration |
| flow/constraint.sdc | clock, port delays, drive, load and derates |
| flow/tracks.tcl | routing tracks on the cell grid (MAKE_TRACKS) |
| flow/fastroute.tcl | routing layers and their adjustment (FASTROUTE_TCL) |
| flow/run.sh | the flow from synthesis to finish, timing at both corners, the figures |

The script empties its own folders in the work folder first, so every run starts from the
RTL. The flow's output goes to flow.log, the timing run to corners.log (with corners.tcl and
slack.txt beside it), and the flow's own logs, reports and results to
logs/, reports/ and results/ under ihp-sg13g2/sequencer/base. The script exits with 1 when
a step fails or when a report or a figure is missing or can't be read, and prints nothing
on stdout then. The flow's `make lvs` is not used, because it fails as installed.

## Figures

| Figure | Taken from |
|---|---|
| violations | the detailed router's DRC count after its last iteration (detailedroute__route__drc_errors in 5_2_route.json), plus the nets that fail check_antennas after routing (detailedroute__antenna__violating__nets) |
| setup_slack_ns | worst setup slack over slow and fast, in ns |
| hold_slack_ns | worst hold slack over slow and fast, in ns |

The slacks come from one openroad session on 6_final.odb that reads both corners' Liberty,
flow/constraint.sdc and the flow's own extraction (6_final.spef, OpenRCX with the platform's
rules). That extraction has one RC corner, so both corners use the same parasitics. A slack
that is infinite, which happens when the clock reaches no register, counts as missing. Fill
cells are placed after detailed routing and hold no metal above the rails, so the router's
count stands for the final layout.

## Corners and constraints

| Corner | Liberty ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) | Used for |
|---|---|---|
| slow, 1.08 V, 125 C | sg13g2_stdcell_slow_1p08V_125C.lib | placement, repair and figures |
| fast, 1.32 V, -40 C | sg13g2_stdcell_fast_1p32V_m40C.lib | placement, repair and figures |
| typ, 1.20 V, 25 C | sg13g2_stdcell_typ_1p20V_25C.lib | synthesis |

CORNERS = slow fast makes the flow time and repair both corners at every step, with a hold
margin of 0.1 ns (HOLD_SLACK_MARGIN).

| Constraint | Value |
|---|---|
| clock clk | 1000 ns period, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| inputs other than clk | 200 ns maximum and 0 ns minimum delay from clk |
| outputs | 200 ns maximum and 0 ns minimum delay to clk |
| drive and load | sg13g2_buf_4 on every input, 10 fF on every output |
| derates | 0.95 early and 1.05 late, on cell and net delays |

## Floorplan and clock tree

| Item | Value |
|---|---|
| die | 110 x 110 um |
| core | (17.76, 18.90) to (92.16, 90.72) um, 19 rows of 155 sites, 5343 um2 |
| utilisation after synthesis | 37.0 % (102 cells, 1980 um2) |
| utilisation routed | 45.3 % (143 cells, 2420 um2), before 831 fill cells |
| place density | 0.60 |
| flip-flops | 23 sg13g2_dfrbpq_1 (synthesis recodes the state one-hot) |
| clock tree | 5 buffers in two levels and one dummy load, CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um |

The core keeps the platform's margin of 17.5 um for the supply ring, rounded to the rows and
sites. Synthesis reads the RTL with the slang frontend (SYNTH_HDL_FRONTEND = slang), which is
built into this machine's Yosys.

## Results

From flow/run.sh on 2026-12-25, by hand, into build/flow:

| Figure | slow | fast | Printed |
|---|---|---|---|
| setup slack | 797.324 ns | 798.799 ns | setup_slack_ns = 797.3243 |
| hold slack | 0.329 ns | 0.106 ns | hold_slack_ns = 0.1061 |
| DRC after routing | | | 0 |
| nets that fail the antenna rule | | | 0 |
| violations | | | violations = 0 |

The router's count went from 61 to 3, 1 and 0 over its four iterations. The worst setup
path ends at an output, whose 200 ns budget takes most of the period. The worst hold path
runs between two registers of the state machine at the fast corner. The hold repair after
the clock tree added 14 delay cells (sg13g2_dlygate4sd3_1), two on each amplitude bit and one
each on start and rst_n. With their 0 ns minimum delay, these inputs would otherwise change
before the clock edge reaches the registers (about 0.15 ns of latency at fast and 0.36 ns at
slow).

That run took 57.7 s of wall time and 69.6 s of CPU time (55.0 s user, 14.6 s system) with
NUM_CORES = 2. The same script with SIGNOFF_DIR=build/flowtest, an empty folder, printed the
same three figures in 56.0 s of wall time and 66.6 s of CPU time.

## Traps

**Routing tracks.** The platform's make_tracks.tcl puts Metal1 to Metal5 on pitches that
miss the cells' grid of 0.48 um sites and 3.78 um rows. flow/tracks.tcl sets 0.48 um in x
and 0.42 um in y on all five layers, and flow/fastroute.tcl raises the layer adjustment from
0.05 to 0.3. flow/run.sh on 2026-12-25, on a copy of the tree without both settings, took 13 s in global
and 23 s in detailed routing, and the router started from 84 violations. With them, the run
above took 4 s and 15 s and started from 61. Both ended at 0.

**Fill cells.** The platform's FILL_CELLS include sg13g2_decap_4 and sg13g2_decap_8, whose
Metal1 plates cover most of the cell. The flow places fill cells after detailed routing, so
they would land under routed Metal1. FILL_CELLS is sg13g2_fill_1 and sg13g2_fill_2.

**Liberty revision.** The platform folder holds an older revision of the kit's Liberty
(0.1.3 against 0.1.4 in the PDK), with other capacitance ranges and footprint names.
LIB_FILES, SLOW_LIB_FILES and FAST_LIB_FILES name the PDK's files, so that the flow repairs
against the same views the figures are timed with.

**Clock period for ABC.** The platform's config.mk hands ABC the first `set clk_period`
value or the first literal after `-period` in the SDC. A variable after `-period` gives it
0 ps. The SDC therefore sets clk_period with a literal and creates the clock from it.

**Current directory.** OpenRCX writes a scratch file (sequencer.totCap) into the current
directory, and $FLOW_HOME is writable for root on this machine. The script runs make in
the work folder with `--file=$FLOW_HOME/Makefile` and WORK_HOME set to that folder, so
nothing is written under /opt/orfs.

**Dummy clock load.** The timing run reports one unannotated driver, clkload0/Y. It is the
dummy load that the clock tree builder adds, and its output has no net.
