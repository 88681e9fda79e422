`timescale 1ns / 1ps

module pulse_bench;

  // electrode, return and reference as in the channel bench
  localparam real SERIES_OHM = 1e3;
  localparam real ELECTRODE_FARAD = 100e-9;
  localparam real LEAK_OHM = 1e6;
  localparam real RETURN_OHM = 100.0;
  localparam real IREF = 5e-6;
  localparam real STEP = 1.0;
  localparam real RECORD = 10.0;
  localparam real STOP = 215e3;

  real vdd = 3.3;
  real vddl = 1.2;
  real out = 1.65;
  real ret = 1.65;
  real out_current;
  real out_conductance;
  real electrode_current = 0.0;
  real electrode_volts = 0.0;
  integer record;
  string path;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [5:0] amplitude = 6'd63;
  logic [5:0] code;
  logic cathodic, anodic, shorting;

  sequencer sequencer (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .amplitude(amplitude),
    .code     (code),
    .cathodic (cathodic),
    .anodic   (anodic),
    .shorting (shorting)
  );

  mimsy_model #(
`include "model_parameters.svh"
  ) model (
    .vdd            (vdd),
    .vddl           (vddl),
    .vss            (0.0),
    .iref           (IREF),
    .d0             (code[0]),
    .d1             (code[1]),
    .d2             (code[2]),
    .d3             (code[3]),
    .d4             (code[4]),
    .d5             (code[5]),
    .cathodic       (cathodic),
    .anodic         (anodic),
    .shorting       (shorting),
    .out            (out),
    .ret            (ret),
    .out_current    (out_current),
    .out_conductance(out_conductance)
  );

  // clock edges at 0.5 us + n us, reset released at 3.2 us, one start at 3.3 us
  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "no +vdd");
    if (!$value$plusargs("vddl=%f", vddl)) $fatal(1, "no +vddl");
    if (!$value$plusargs("amplitude=%d", amplitude)) $fatal(1, "no +amplitude");
    if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table");
    out = vdd / 2;
    ret = vdd / 2;
    #3200 rst_n = 1'b1;
    #100 start = 1'b1;
    #1000 start = 1'b0;
  end

  // the electrode solved each step for the channel's current and switch conductance
  initial begin
    real across;
    #(STEP / 2);
    forever begin
      across = (SERIES_OHM * out_current + electrode_volts) / (1.0 + SERIES_OHM * out_conductance);
      electrode_current = out_current - out_conductance * across;
      ret = vdd / 2 + RETURN_OHM * out_current;
      out = ret + across;
      electrode_volts += (electrode_current - electrode_volts / LEAK_OHM) * STEP * 1e-9
                         / ELECTRODE_FARAD;
      #(STEP);
    end
  end

  // table in the channel bench's columns
  initial begin
    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(record, "time v(cathodic) v(anodic) v(shorting) i(vel) i(viref) v(out)");
    forever begin
      #(RECORD);
      $fdisplay(record, "%.9e %.6e %.6e %.6e %.9e %.6e %.9e", $realtime * 1e-9,
                cathodic ? vddl : 0.0, anodic ? vddl : 0.0, shorting ? vddl : 0.0,
                electrode_current, IREF, out);
      if ($realtime >= STOP) begin
        $fclose(record);
        $finish;
      end
    end
  end

endmodule
