`timescale 1ns / 1ps

module mimsy_model #(
  // output current of each code bit at out = vdd/2 and iref = IREF_NOMINAL (A)
  parameter real SINK_ZERO      = 0.0,
  parameter real SINK_WEIGHT0   = 10e-6,
  parameter real SINK_WEIGHT1   = 20e-6,
  parameter real SINK_WEIGHT2   = 40e-6,
  parameter real SINK_WEIGHT3   = 80e-6,
  parameter real SINK_WEIGHT4   = 160e-6,
  parameter real SINK_WEIGHT5   = 320e-6,
  parameter real SOURCE_ZERO    = 0.0,
  parameter real SOURCE_WEIGHT0 = 10e-6,
  parameter real SOURCE_WEIGHT1 = 20e-6,
  parameter real SOURCE_WEIGHT2 = 40e-6,
  parameter real SOURCE_WEIGHT3 = 80e-6,
  parameter real SOURCE_WEIGHT4 = 160e-6,
  parameter real SOURCE_WEIGHT5 = 320e-6,
  parameter real IREF_NOMINAL   = 5e-6,

  // compliance: current over its value at vdd/2, at a headroom of 0 to 0.5 V in steps of
  // HEADROOM_STEP, and its slope per volt of headroom above that
  parameter real HEADROOM_STEP  = 0.1,
  parameter real SINK_REL0      = 0.0,
  parameter real SINK_REL1      = 0.5,
  parameter real SINK_REL2      = 0.9,
  parameter real SINK_REL3      = 1.0,
  parameter real SINK_REL4      = 1.0,
  parameter real SINK_REL5      = 1.0,
  parameter real SINK_SLOPE     = 0.0,
  parameter real SOURCE_REL0    = 0.0,
  parameter real SOURCE_REL1    = 0.5,
  parameter real SOURCE_REL2    = 0.9,
  parameter real SOURCE_REL3    = 1.0,
  parameter real SOURCE_REL4    = 1.0,
  parameter real SOURCE_REL5    = 1.0,
  parameter real SOURCE_SLOPE   = 0.0,

  // phase edges, from the enable's crossing of vddl/2 (ns)
  parameter real SINK_ON_DELAY    = 10.0,
  parameter real SINK_ON_TAU      = 10.0,
  parameter real SINK_OFF_DELAY   = 10.0,
  parameter real SINK_OFF_TAU     = 10.0,
  parameter real SOURCE_ON_DELAY  = 10.0,
  parameter real SOURCE_ON_TAU    = 10.0,
  parameter real SOURCE_OFF_DELAY = 10.0,
  parameter real SOURCE_OFF_TAU   = 10.0,

  parameter real SHORTING_OHM = 150.0,

  // update interval of the output (ns)
  parameter real STEP = 1.0
) (
  input  real  vdd,
  input  real  vddl,
  input  real  vss,
  input  real  iref,
  input  logic d0,
  input  logic d1,
  input  logic d2,
  input  logic d3,
  input  logic d4,
  input  logic d5,
  input  logic cathodic,
  input  logic anodic,
  input  logic shorting,
  input  real  out,
  input  real  ret,
  // current driven out of the out pin, positive when sourcing, and the conductance that the
  // shorting switch places between out and ret (A, S)
  output real  out_current,
  output real  out_conductance
);

  logic sink_on = 1'b0;
  logic source_on = 1'b0;
  real sink_current = 0.0;
  real source_current = 0.0;

  function automatic real bits(input real zero, w0, w1, w2, w3, w4, w5);
    bits = zero + (d0 === 1'b1 ? w0 : 0.0) + (d1 === 1'b1 ? w1 : 0.0) + (d2 === 1'b1 ? w2 : 0.0)
         + (d3 === 1'b1 ? w3 : 0.0) + (d4 === 1'b1 ? w4 : 0.0) + (d5 === 1'b1 ? w5 : 0.0);
  endfunction

  function automatic real relative(input real headroom, r0, r1, r2, r3, r4, r5, slope);
    real share;
    int index;
    if (headroom <= 0.0) return r0;
    if (headroom >= 5 * HEADROOM_STEP) return r5 + slope * (headroom - 5 * HEADROOM_STEP);
    index = $rtoi(headroom / HEADROOM_STEP);
    share = headroom / HEADROOM_STEP - index;
    case (index)
      0: return r0 + share * (r1 - r0);
      1: return r1 + share * (r2 - r1);
      2: return r2 + share * (r3 - r2);
      3: return r3 + share * (r4 - r3);
      default: return r4 + share * (r5 - r4);
    endcase
  endfunction

  function automatic real settle(input real present, target, tau);
    settle = target + (present - target) * $exp(-STEP / tau);
  endfunction

  // code 0 clears both phase enables
  wire code_zero = {d5, d4, d3, d2, d1, d0} === 6'b000000;

  // delayed enables
  always @(cathodic or code_zero) begin
    if (cathodic === 1'b1 && !code_zero) sink_on <= #(SINK_ON_DELAY) 1'b1;
    else sink_on <= #(SINK_OFF_DELAY) 1'b0;
  end

  always @(anodic or code_zero) begin
    if (anodic === 1'b1 && !code_zero) source_on <= #(SOURCE_ON_DELAY) 1'b1;
    else source_on <= #(SOURCE_OFF_DELAY) 1'b0;
  end

  // first-order settling toward each side's static current
  always #(STEP) begin
    real scale, sink_target, source_target;
    scale = iref / IREF_NOMINAL;
    sink_target = sink_on ? scale * bits(SINK_ZERO, SINK_WEIGHT0, SINK_WEIGHT1, SINK_WEIGHT2,
                                         SINK_WEIGHT3, SINK_WEIGHT4, SINK_WEIGHT5)
                          * relative(out - vss, SINK_REL0, SINK_REL1, SINK_REL2,
                                     SINK_REL3, SINK_REL4, SINK_REL5, SINK_SLOPE)
                          : 0.0;
    source_target = source_on ? scale * bits(SOURCE_ZERO, SOURCE_WEIGHT0, SOURCE_WEIGHT1,
                                             SOURCE_WEIGHT2, SOURCE_WEIGHT3, SOURCE_WEIGHT4,
                                             SOURCE_WEIGHT5)
                              * relative(vdd - out, SOURCE_REL0, SOURCE_REL1,
                                         SOURCE_REL2, SOURCE_REL3, SOURCE_REL4, SOURCE_REL5,
                                         SOURCE_SLOPE)
                              : 0.0;
    sink_current = settle(sink_current, sink_target, sink_on ? SINK_ON_TAU : SINK_OFF_TAU);
    source_current = settle(source_current, source_target,
                            source_on ? SOURCE_ON_TAU : SOURCE_OFF_TAU);
    out_current = source_current - sink_current;
  end

  assign out_conductance = shorting === 1'b1 ? 1.0 / SHORTING_OHM : 0.0;

endmodule
