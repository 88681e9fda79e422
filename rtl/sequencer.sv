module sequencer #(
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

  function automatic int longest(input int a, b, c, d, e, f);
    longest = a;
    if (b > longest) longest = b;
    if (c > longest) longest = c;
    if (d > longest) longest = d;
    if (e > longest) longest = e;
    if (f > longest) longest = f;
  endfunction

  // the counter loads a width less one, so a width of 0 would run the counter's whole range
  if (SETTLE_CYCLES < 1 || WAKE_CYCLES < 1 || CATHODIC_CYCLES < 1 || GAP_CYCLES < 1 ||
      ANODIC_CYCLES < 1 || SHORTING_CYCLES < 1) begin : width_check
    $error("every state of the sequencer must last at least one cycle");
  end

  localparam int LONGEST = longest(SETTLE_CYCLES, WAKE_CYCLES, CATHODIC_CYCLES, GAP_CYCLES,
                                   ANODIC_CYCLES, SHORTING_CYCLES);
  localparam int COUNT_WIDTH = LONGEST > 1 ? $clog2(LONGEST) : 1;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    CATHODIC,
    GAP,
    ANODIC,
    SHORTING
  } state_t;

  state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic cold;

  // reset leaves one unit in the dac, so the mirror gate lines never drift off; from code 0
  // they take up to 70 us to reach code 1, against 21 us for a step from 63 down to 1.
  // the lines start from off at power-up, so the first start after reset settles longer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= '0;
      cold     <= 1'b1;
      code     <= 6'd1;
      cathodic <= 1'b0;
      anodic   <= 1'b0;
      shorting <= 1'b0;
    end else if (state == IDLE) begin
      // a start at amplitude 0 is ignored, which keeps the lines alive
      if (start && amplitude != '0) begin
        code  <= amplitude;
        state <= SETTLE;
        count <= cold ? COUNT_WIDTH'(WAKE_CYCLES - 1) : COUNT_WIDTH'(SETTLE_CYCLES - 1);
        cold  <= 1'b0;
      end
    end else if (count != '0) begin
      count <= count - 1'b1;
    end else begin
      case (state)
        SETTLE: begin
          state    <= CATHODIC;
          count    <= COUNT_WIDTH'(CATHODIC_CYCLES - 1);
          cathodic <= 1'b1;
        end
        CATHODIC: begin
          state    <= GAP;
          count    <= COUNT_WIDTH'(GAP_CYCLES - 1);
          cathodic <= 1'b0;
        end
        GAP: begin
          state  <= ANODIC;
          count  <= COUNT_WIDTH'(ANODIC_CYCLES - 1);
          anodic <= 1'b1;
        end
        ANODIC: begin
          state    <= SHORTING;
          count    <= COUNT_WIDTH'(SHORTING_CYCLES - 1);
          anodic   <= 1'b0;
          shorting <= 1'b1;
        end
        default: begin
          state    <= IDLE;
          shorting <= 1'b0;
        end
      endcase
    end
  end

endmodule
