`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD = 1000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start;
  logic [5:0] amplitude;
  wire [5:0] code;
  wire cathodic, anodic, shorting;

  always #(PERIOD / 2) clk = ~clk;

  sequencer dut (
    .clk, .rst_n, .start, .amplitude,
    .code, .cathodic, .anodic, .shorting
  );

  string netlist;
  int unknown = 0;
  int checks = 0;

  // count x and z output bits
  task automatic check(input string point);
    logic [8:0] bits;
    int count;
    bits = {code, cathodic, anodic, shorting};
    count = 0;
    for (int index = 0; index < 9; index++)
      if (bits[index] !== 1'b0 && bits[index] !== 1'b1) count++;
    checks++;
    unknown += count;
    if (count > 0)
      $display("UNKNOWN %s, %s: %0d output bits (code %b, cathodic %b, anodic %b, shorting %b)",
               netlist, point, count, code, cathodic, anodic, shorting);
    else
      $display("%s: code %b, cathodic %b, anodic %b, shorting %b", point, code, cathodic, anodic,
               shorting);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // a pulse from a start at level, checked in each phase
  task automatic pulse(input string label, input logic [5:0] level, input int settle);
    start = 1'b1;
    amplitude = level;
    cycles(1);
    start = 1'b0;
    check({label, ", settle"});
    cycles(settle);
    check({label, ", cathodic"});
    cycles(50);
    check({label, ", gap"});
    cycles(10);
    check({label, ", anodic"});
    cycles(50);
    check({label, ", shorting"});
    cycles(50);
    check({label, ", idle after the pulse"});
    cycles(5);
    check({label, ", idle 5 cycles later"});
  endtask

  // reset held for three cycles and released on a falling edge
  task automatic reset_sequence(input string label);
    #(PERIOD / 4) rst_n = 1'b0;
    #1 check({label, ", reset asserted"});
    cycles(3);
    check({label, ", three edges in reset"});
    start = 1'b0;
    amplitude = 6'd0;
    cycles(1);
    check({label, ", before release"});
    rst_n = 1'b1;
    #1 check({label, ", reset released"});
    cycles(1);
    check({label, ", one edge after release"});
    cycles(1);
    check({label, ", two edges after release"});
    cycles(10);
    check({label, ", twelve edges after release"});
  endtask

  initial begin
    if (!$value$plusargs("netlist=%s", netlist)) netlist = "rtl";

    // power-up with every input driven
    start = 1'b0;
    amplitude = 6'd0;
    reset_sequence("inputs driven");
    pulse("inputs driven, first start", 6'd37, 96);
    pulse("inputs driven, second start", 6'd5, 32);

    // start and amplitude unknown until the cycle before release
    @(negedge clk);
    start = 1'bx;
    amplitude = 6'bx;
    reset_sequence("inputs unknown in reset");
    pulse("inputs unknown in reset, first start", 6'd63, 96);

    $display("%s: %0d checks of 9 output bits", netlist, checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
