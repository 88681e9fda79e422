`timescale 1ns / 1ps

// cycle model of the sequencer, written apart from the rtl
module sequencer_reference #(
  parameter int SETTLE_CYCLES   = 32,
  parameter int WAKE_CYCLES     = 96,
  parameter int CATHODIC_CYCLES = 50,
  parameter int GAP_CYCLES      = 10,
  parameter int ANODIC_CYCLES   = 50,
  parameter int SHORTING_CYCLES = 50
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [5:0] amplitude,
  output logic [5:0] code,
  output logic       cathodic,
  output logic       anodic,
  output logic       shorting
);

  // 0 idle, then settle, cathodic, gap, anodic, shorting
  int phase = 0;
  int remaining = 0;
  logic cold;

  int accepted = 0;
  int finished = 0;
  int ignored_busy = 0;
  int ignored_zero = 0;
  int resets = 0;

  task automatic clear_counts;
    accepted = 0;
    finished = 0;
    ignored_busy = 0;
    ignored_zero = 0;
    resets = 0;
  endtask

  function automatic int width(input int index);
    case (index)
      2: return CATHODIC_CYCLES;
      3: return GAP_CYCLES;
      4: return ANODIC_CYCLES;
      default: return SHORTING_CYCLES;
    endcase
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      if (phase != 0 || cold !== 1'b1) resets++;
      phase = 0;
      remaining = 0;
      cold = 1'b1;
      code = 6'd1;
    end else if (phase == 0) begin
      if (start === 1'b1 && amplitude == 6'd0) ignored_zero++;
      if (start === 1'b1 && amplitude != 6'd0) begin
        code = amplitude;
        phase = 1;
        remaining = cold ? WAKE_CYCLES : SETTLE_CYCLES;
        cold = 1'b0;
        accepted++;
      end
    end else begin
      if (start === 1'b1) ignored_busy++;
      if (remaining > 1) begin
        remaining--;
      end else if (phase == 5) begin
        phase = 0;
        finished++;
      end else begin
        phase++;
        remaining = width(phase);
      end
    end
  end

  assign cathodic = phase == 2;
  assign anodic   = phase == 4;
  assign shorting = phase == 5;

endmodule


module sequencer_bench;

  // design values
  localparam int SETTLE_CYCLES   = 32;
  localparam int WAKE_CYCLES     = 96;
  localparam int CATHODIC_CYCLES = 50;
  localparam int GAP_CYCLES      = 10;
  localparam int ANODIC_CYCLES   = 50;
  localparam int SHORTING_CYCLES = 50;
  localparam real LSB_CURRENT    = 10e-6;
  localparam real DESIGN_PERIOD  = 1000.0;
  localparam real CHARGE_LIMIT   = 0.01;

  // The logic cases run on a 10 ns clock. The rtl has no delays, and the model steps every
  // 1 ns whatever the clock, so simulated time sets the cost. Charge is measured at 1 MHz.
  localparam real LOGIC_PERIOD   = 10.0;

  // idle cycles watched after a pulse, long enough for a wrongly taken start to show
  localparam int IDLE_WATCH      = SETTLE_CYCLES + 8;
  localparam real TAIL           = 1000.0;
  localparam int RANDOM_CYCLES   = 6000;
  localparam int DEFAULT_SEED    = 1867;

  // second sequencer with short phases, checked against its own reference
  localparam int SHORT_SETTLE    = 1;
  localparam int SHORT_WAKE      = 3;
  localparam int SHORT_CATHODIC  = 2;
  localparam int SHORT_GAP       = 1;
  localparam int SHORT_ANODIC    = 2;
  localparam int SHORT_SHORTING  = 1;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [5:0] amplitude = 6'd0;
  real half_period = LOGIC_PERIOD / 2;

  always #(half_period) clk = ~clk;

  // devices under test
  logic [5:0] code;
  logic cathodic, anodic, shorting;
  logic [5:0] short_code;
  logic short_cathodic, short_anodic, short_shorting;

  sequencer dut (
    .clk, .rst_n, .start, .amplitude,
    .code, .cathodic, .anodic, .shorting
  );

  sequencer #(
    .SETTLE_CYCLES(SHORT_SETTLE), .WAKE_CYCLES(SHORT_WAKE), .CATHODIC_CYCLES(SHORT_CATHODIC),
    .GAP_CYCLES(SHORT_GAP), .ANODIC_CYCLES(SHORT_ANODIC), .SHORTING_CYCLES(SHORT_SHORTING)
  ) short_dut (
    .clk, .rst_n, .start, .amplitude,
    .code(short_code), .cathodic(short_cathodic), .anodic(short_anodic),
    .shorting(short_shorting)
  );

  // references
  logic [5:0] reference_code;
  logic reference_cathodic, reference_anodic, reference_shorting;
  logic [5:0] short_reference_code;
  logic short_reference_cathodic, short_reference_anodic, short_reference_shorting;

  sequencer_reference #(
    .SETTLE_CYCLES(SETTLE_CYCLES), .WAKE_CYCLES(WAKE_CYCLES), .CATHODIC_CYCLES(CATHODIC_CYCLES),
    .GAP_CYCLES(GAP_CYCLES), .ANODIC_CYCLES(ANODIC_CYCLES), .SHORTING_CYCLES(SHORTING_CYCLES)
  ) reference (
    .clk, .rst_n, .start, .amplitude,
    .code(reference_code), .cathodic(reference_cathodic), .anodic(reference_anodic),
    .shorting(reference_shorting)
  );

  sequencer_reference #(
    .SETTLE_CYCLES(SHORT_SETTLE), .WAKE_CYCLES(SHORT_WAKE), .CATHODIC_CYCLES(SHORT_CATHODIC),
    .GAP_CYCLES(SHORT_GAP), .ANODIC_CYCLES(SHORT_ANODIC), .SHORTING_CYCLES(SHORT_SHORTING)
  ) short_reference (
    .clk, .rst_n, .start, .amplitude,
    .code(short_reference_code), .cathodic(short_reference_cathodic),
    .anodic(short_reference_anodic), .shorting(short_reference_shorting)
  );

  // channel model
  real out_current, out_conductance;

  mimsy_model model (
    .vdd(3.3), .vddl(1.2), .vss(0.0), .iref(5e-6),
    .d0(code[0]), .d1(code[1]), .d2(code[2]), .d3(code[3]), .d4(code[4]), .d5(code[5]),
    .cathodic, .anodic, .shorting,
    .out(1.65), .ret(1.65),
    .out_current, .out_conductance
  );

  // bookkeeping
  int failures = 0;
  int cases = 0;
  string case_name = "start-up";
  bit scoring = 1'b0;
  int mismatches [0:1];
  int overlaps [0:1];
  string first_mismatch [0:1];
  string first_overlap [0:1];

  task automatic fail(input string text);
    failures++;
    $display("FAIL %s: %s", case_name, text);
  endtask

  function automatic string device_name(input int index);
    return index == 0 ? "dut" : "short_dut";
  endfunction

  task automatic finish_case;
    for (int index = 0; index < 2; index++) begin
      if (mismatches[index] > 0)
        fail($sformatf("%s differs from its reference on %0d cycles, first at %s",
                       device_name(index), mismatches[index], first_mismatch[index]));
      if (overlaps[index] > 0)
        fail($sformatf("%s drives two enables at once on %0d cycles, first at %s",
                       device_name(index), overlaps[index], first_overlap[index]));
      mismatches[index] = 0;
      overlaps[index] = 0;
    end
  endtask

  task automatic begin_case(input string name);
    finish_case();
    case_name = name;
    cases++;
    $display("case %s", name);
  endtask

  // scoreboard and overlap monitor, every cycle of every case
  function automatic string outputs_text(input logic [5:0] value, input logic [2:0] enables);
    return $sformatf("code %0d, cathodic/anodic/shorting %b", value, enables);
  endfunction

  task automatic score(input int index, input logic [5:0] value, input logic [2:0] enables,
                       input logic [5:0] expected_value, input logic [2:0] expected_enables);
    if ({value, enables} !== {expected_value, expected_enables}) begin
      if (mismatches[index] == 0)
        first_mismatch[index] = $sformatf("%.3f us (%s, expected %s)", $realtime / 1000.0,
                                          outputs_text(value, enables),
                                          outputs_text(expected_value, expected_enables));
      mismatches[index]++;
    end
    if ((enables[2] === 1'b1) + (enables[1] === 1'b1) + (enables[0] === 1'b1) > 1) begin
      if (overlaps[index] == 0)
        first_overlap[index] = $sformatf("%.3f us (%b)", $realtime / 1000.0, enables);
      overlaps[index]++;
    end
  endtask

  always @(negedge clk) begin
    if (scoring) begin
      score(0, code, {cathodic, anodic, shorting}, reference_code,
            {reference_cathodic, reference_anodic, reference_shorting});
      score(1, short_code, {short_cathodic, short_anodic, short_shorting}, short_reference_code,
            {short_reference_cathodic, short_reference_anodic, short_reference_shorting});
    end
  end

  // charge of out_current, which the model holds for a step at a time
  real charge = 0.0;
  real held_current = 0.0;
  real held_since = 0.0;

  always @(out_current) begin
    charge += held_current * ($realtime - held_since) * 1e-9;
    held_current = out_current;
    held_since = $realtime;
  end

  function automatic real charge_now();
    return charge + held_current * ($realtime - held_since) * 1e-9;
  endfunction

  // phase windows, 1 cathodic, 2 anodic, 3 shorting
  int window_phase = 0;
  int window_id = 0;
  real window_start = 0.0;
  real phase_charge [1:2];
  logic [5:0] phase_code [1:2];
  bit phase_closed [1:2];

  task automatic close_window;
    if (window_phase == 1 || window_phase == 2) begin
      phase_charge[window_phase] = charge_now() - window_start;
      phase_closed[window_phase] = 1'b1;
    end
    window_phase = 0;
  endtask

  task automatic open_window(input int phase);
    close_window();
    window_phase = phase;
    window_id++;
    window_start = charge_now();
    if (phase < 3) phase_code[phase] = code;
  endtask

  // A window runs from an enable's rise to the next rise of any enable, or to 1 us after its
  // own fall if no enable rises before then.
  task automatic tail_window(input int phase);
    int id;
    id = window_id;
    #(TAIL);
    if (window_id == id && window_phase == phase) close_window();
  endtask

  always @(posedge cathodic) open_window(1);
  always @(posedge anodic) open_window(2);
  always @(posedge shorting) open_window(3);
  always @(negedge cathodic) tail_window(1);
  always @(negedge anodic) tail_window(2);
  always @(negedge shorting) tail_window(3);

  // directed helpers
  logic [2:0] seen_enables [0:31];
  int seen_cycles [0:31];
  int seen_count;

  function automatic string phase_name(input int index);
    case (index)
      0: return "settle";
      1: return "cathodic";
      2: return "gap";
      3: return "anodic";
      4: return "shorting";
      default: return "idle";
    endcase
  endfunction

  function automatic logic [2:0] phase_enables(input int index);
    case (index)
      1: return 3'b100;
      3: return 3'b010;
      4: return 3'b001;
      default: return 3'b000;
    endcase
  endfunction

  function automatic int phase_width(input int index, input int settle);
    case (index)
      0: return settle;
      1: return CATHODIC_CYCLES;
      2: return GAP_CYCLES;
      3: return ANODIC_CYCLES;
      default: return SHORTING_CYCLES;
    endcase
  endfunction

  // One pulse from a start at level, recorded as runs of equal enables and compared with
  // the expected phases. A second start at poke_level is taken by the rtl at edge poke
  // (0 for none), and wander moves the amplitude on every cycle of the pulse.
  task automatic pulse(input logic [5:0] level, input int settle, input int poke = 0,
                       input logic [5:0] poke_level = 6'd0, input bit wander = 1'b0,
                       input int idle_watch = IDLE_WATCH);
    int length, code_slips;
    logic [2:0] enables;

    @(negedge clk);
    if ({cathodic, anodic, shorting} !== 3'b000) fail("not idle before the start");
    start = 1'b1;
    amplitude = level;
    length = settle + CATHODIC_CYCLES + GAP_CYCLES + ANODIC_CYCLES + SHORTING_CYCLES + idle_watch;
    seen_count = 0;
    code_slips = 0;

    for (int edge_index = 0; edge_index < length; edge_index++) begin
      @(negedge clk);
      start = edge_index + 1 == poke;
      if (edge_index + 1 == poke) amplitude = poke_level;
      else if (wander) amplitude = amplitude * 5 + 3;
      enables = {cathodic, anodic, shorting};
      if (code !== level) code_slips++;
      if (seen_count > 0 && seen_enables[seen_count - 1] === enables) begin
        seen_cycles[seen_count - 1]++;
      end else if (seen_count < 32) begin
        seen_enables[seen_count] = enables;
        seen_cycles[seen_count] = 1;
        seen_count++;
      end
    end
    start = 1'b0;

    if (code_slips > 0) fail($sformatf("code left %0d on %0d cycles", level, code_slips));
    if (seen_count == 1 && seen_enables[0] === 3'b000) begin
      fail("no pulse followed the start");
      return;
    end
    for (int index = 0; index < 5; index++) begin
      if (index >= seen_count) begin
        fail($sformatf("pulse ended before the %s phase", phase_name(index)));
        return;
      end
      if (seen_enables[index] !== phase_enables(index)) begin
        fail($sformatf("%s phase shows cathodic/anodic/shorting %b, expected %b",
                       phase_name(index), seen_enables[index], phase_enables(index)));
        return;
      end
      if (seen_cycles[index] != phase_width(index, settle)) begin
        fail($sformatf("%s lasted %0d cycles, expected %0d", phase_name(index),
                       seen_cycles[index], phase_width(index, settle)));
        return;
      end
    end
    if (seen_count > 6)
      fail($sformatf("left idle again %0d cycles after the pulse", seen_cycles[5]));
  endtask

  task automatic expect_idle(input int length, input logic [5:0] level);
    int slips;
    slips = 0;
    for (int index = 0; index < length; index++) begin
      @(negedge clk);
      if ({code, cathodic, anodic, shorting} !== {level, 3'b000}) slips++;
    end
    if (slips > 0)
      fail($sformatf("left idle at code %0d on %0d of %0d cycles", level, slips, length));
  endtask

  task automatic expect_reset_outputs(input string when);
    if ({code, cathodic, anodic, shorting} !== {6'd1, 3'b000})
      fail($sformatf("%s: %s, expected code 1 and no enable", when,
                     outputs_text(code, {cathodic, anodic, shorting})));
  endtask

  // reset asserted a quarter cycle after a falling edge and released on a falling edge
  task automatic apply_reset;
    #(half_period / 2) rst_n = 1'b0;
    #1 expect_reset_outputs("as reset is asserted");
    repeat (2) @(negedge clk);
    expect_reset_outputs("after two edges in reset");
    rst_n = 1'b1;
  endtask

  // reset at edge offset of a pulse at level (negative for idle), then a cold start
  task automatic reset_in(input string name, input int offset, input bit cold_first,
                          input logic [2:0] expected_enables, input logic [5:0] level);
    begin_case({"reset in ", name});
    if (cold_first) begin
      @(negedge clk);
      apply_reset();
    end
    @(negedge clk);
    if (offset >= 0) begin
      start = 1'b1;
      amplitude = level;
      @(negedge clk);
      start = 1'b0;
      repeat (offset) @(negedge clk);
    end
    if ({cathodic, anodic, shorting} !== expected_enables)
      fail($sformatf("cathodic/anodic/shorting %b before reset, expected %b",
                     {cathodic, anodic, shorting}, expected_enables));
    apply_reset();
    pulse(level ^ 6'd21, WAKE_CYCLES);
  endtask

  // charge of one window against code x 10 uA x width, sign taken from the phase
  task automatic check_charge(input int window, input string name, input int width,
                              input real sign, input logic [5:0] level);
    real nominal, measured, deviation;
    nominal = level * LSB_CURRENT * width * DESIGN_PERIOD * 1e-9;
    if (!phase_closed[window]) begin
      fail($sformatf("no %s window was closed", name));
      return;
    end
    measured = sign * phase_charge[window];
    deviation = measured / nominal - 1.0;
    $display("charge at code %0d, %s: %.5e C against %.5e C (%.4f %%)", level, name, measured,
             nominal, deviation * 100.0);
    if (phase_code[window] !== level)
      fail($sformatf("%s window opened at code %0d", name, phase_code[window]));
    if (deviation > CHARGE_LIMIT || deviation < -CHARGE_LIMIT)
      fail($sformatf("%s charge %.4e C is %.2f %% off %.4e C", name, measured,
                     deviation * 100.0, nominal));
  endtask

  // cases
  int seed;

  initial begin
    int roll, hold, first, middle, last, edge_start;
    logic [5:0] levels [0:3];

    $timeformat(-6, 3, " us", 12);
    if (!$value$plusargs("seed=%d", seed)) seed = DEFAULT_SEED;
    $display("random seed %0d", seed);

    // start-up reset
    begin_case("reset values");
    #(half_period / 2) rst_n = 1'b0;
    scoring = 1'b1;
    #1 expect_reset_outputs("as reset is asserted");
    repeat (3) @(negedge clk);
    expect_reset_outputs("after three edges in reset");
    rst_n = 1'b1;
    expect_idle(4, 6'd1);

    // phase widths and order
    begin_case("cold start");
    pulse(6'd37, WAKE_CYCLES);
    begin_case("later start, same code");
    pulse(6'd37, SETTLE_CYCLES);
    begin_case("later start, code change");
    pulse(6'd12, SETTLE_CYCLES);
    begin_case("later start, full scale");
    pulse(6'd63, SETTLE_CYCLES);

    // start while busy, at the first, a middle and the last cycle of each busy phase
    for (int index = 0; index < 5; index++) begin
      edge_start = 0;
      for (int earlier = 0; earlier < index; earlier++)
        edge_start += phase_width(earlier, SETTLE_CYCLES);
      first = edge_start + 1;
      middle = edge_start + phase_width(index, SETTLE_CYCLES) / 2 + 1;
      last = edge_start + phase_width(index, SETTLE_CYCLES);
      begin_case({"start while busy, first cycle of ", phase_name(index)});
      pulse(6'd9, SETTLE_CYCLES, first, 6'd54);
      begin_case({"start while busy, middle of ", phase_name(index)});
      pulse(6'd54, SETTLE_CYCLES, middle, 6'd9);
      begin_case({"start while busy, last cycle of ", phase_name(index)});
      pulse(6'd9, SETTLE_CYCLES, last, 6'd54);
    end

    // amplitude moving under a pulse, then taken by the next start
    begin_case("amplitude moving while busy");
    pulse(6'd50, SETTLE_CYCLES, 0, 6'd0, 1'b1);
    begin_case("start after amplitude moved");
    pulse(6'd26, SETTLE_CYCLES);

    // amplitude 0
    begin_case("start at amplitude 0, warm");
    @(negedge clk);
    start = 1'b1;
    amplitude = 6'd0;
    expect_idle(4, 6'd26);
    start = 1'b0;
    expect_idle(WAKE_CYCLES + 8, 6'd26);
    pulse(6'd3, SETTLE_CYCLES);

    begin_case("start at amplitude 0, cold");
    @(negedge clk);
    apply_reset();
    start = 1'b1;
    amplitude = 6'd0;
    expect_idle(4, 6'd1);
    start = 1'b0;
    expect_idle(WAKE_CYCLES + 8, 6'd1);
    pulse(6'd3, WAKE_CYCLES);

    // reset in each state
    reset_in("idle, cold", -1, 1'b1, 3'b000, 6'd44);
    reset_in("idle, warm", -1, 1'b0, 3'b000, 6'd44);
    reset_in("wake settle", WAKE_CYCLES / 2, 1'b1, 3'b000, 6'd44);
    reset_in("settle", SETTLE_CYCLES / 2, 1'b0, 3'b000, 6'd44);
    reset_in("cathodic", SETTLE_CYCLES + CATHODIC_CYCLES / 2, 1'b0, 3'b100, 6'd44);
    reset_in("gap", SETTLE_CYCLES + CATHODIC_CYCLES + GAP_CYCLES / 2, 1'b0, 3'b000, 6'd44);
    reset_in("anodic", SETTLE_CYCLES + CATHODIC_CYCLES + GAP_CYCLES + ANODIC_CYCLES / 2, 1'b0,
             3'b010, 6'd44);
    reset_in("shorting", SETTLE_CYCLES + CATHODIC_CYCLES + GAP_CYCLES + ANODIC_CYCLES
             + SHORTING_CYCLES / 2, 1'b0, 3'b001, 6'd44);

    // charge at the design clock
    @(negedge clk);
    half_period = DESIGN_PERIOD / 2;
    levels[0] = 6'd1;
    levels[1] = 6'd21;
    levels[2] = 6'd42;
    levels[3] = 6'd63;
    for (int index = 0; index < 4; index++) begin
      begin_case($sformatf("charge at code %0d", levels[index]));
      phase_closed[1] = 1'b0;
      phase_closed[2] = 1'b0;
      pulse(levels[index], SETTLE_CYCLES, 0, 6'd0, 1'b0, 2);
      check_charge(1, "cathodic", CATHODIC_CYCLES, -1.0, levels[index]);
      check_charge(2, "anodic", ANODIC_CYCLES, 1.0, levels[index]);
    end

    // random run against the references
    @(negedge clk);
    half_period = LOGIC_PERIOD / 2;
    begin_case("random run");
    reference.clear_counts();
    short_reference.clear_counts();
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      @(negedge clk);
      roll = $random(seed);
      start = roll[2:0] == 3'd0;
      if (roll[5:3] == 3'd0) amplitude = roll[8:6] == 3'd0 ? 6'd0 : roll[14:9];
      if (roll[25:16] < 10'd2) begin
        hold = 1 + roll[27:26] % 3;
        #(1 + roll[29:28]) rst_n = 1'b0;
        repeat (hold) @(negedge clk);
        rst_n = 1'b1;
      end
    end
    start = 1'b0;
    repeat (4) @(negedge clk);
    $display("random run, dut: %0d pulses taken, %0d finished, %0d %s, %0d %s, %0d resets",
             reference.accepted, reference.finished, reference.ignored_busy,
             "busy cycles with start high", reference.ignored_zero,
             "idle cycles with start high at amplitude 0", reference.resets);
    $display("random run, short_dut: %0d pulses taken, %0d finished, %0d %s, %0d %s, %0d resets",
             short_reference.accepted, short_reference.finished, short_reference.ignored_busy,
             "busy cycles with start high", short_reference.ignored_zero,
             "idle cycles with start high at amplitude 0", short_reference.resets);

    finish_case();
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #50ms;
    $display("watchdog stopped the run at %t in case %s", $realtime, case_name);
    $finish;
  end

endmodule
