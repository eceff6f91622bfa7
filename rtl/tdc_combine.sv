// ----------------------------------------------------------------------------
// tdc_combine.sv   raw code, offset and discard
// ----------------------------------------------------------------------------

module tdc_combine (
  input  logic        clk,
  input  logic        rst_n,     // reset, synchronously released
  input  logic [7:0]  n,
  input  logic [6:0]  f,
  input  logic        stat_clr,  // accepted start: clear the status levels
  input  logic        res_load,  // end of a measurement
  input  logic        k_load,    // end of a good calibration conversion
  input  logic        ovr,       // the finished conversion was overrange
  output logic [12:0] code,
  output logic [7:0]  offset,
  output logic        valid,
  output logic        discard,
  output logic        overrange
);
  // The calibration gives its own interval of exactly one period code 32, so
  // that code's bin reaches up to one LSB below the period. Code 32 is
  // therefore dropped with every code below it, which discards every interval
  // shorter than a period at the cost of some intervals just longer.
  localparam logic signed [15:0] CODE_MIN = 16'sd33;
  localparam logic signed [15:0] CODE_MAX = 16'sd8191;

  logic signed [15:0] raw, out, kdiff;
  assign raw   = 16'(signed'({8'b0, n}) - 16'sd1) * 16'sd32 + signed'({9'b0, f});
  assign out   = raw - 16'(signed'(offset));
  assign kdiff = raw - 16'sd32;

  logic drop;
  assign drop = (n == 8'd0) || (out < CODE_MIN);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code      <= '0;
      offset    <= '0;
      valid     <= 1'b0;
      discard   <= 1'b0;
      overrange <= 1'b0;
    end else begin
      if (stat_clr) begin
        valid     <= 1'b0;
        discard   <= 1'b0;
        overrange <= 1'b0;
      end
      if (res_load) begin
        if (ovr) begin
          overrange <= 1'b1;
        end else if (drop) begin
          discard <= 1'b1;
        end else begin
          valid <= 1'b1;
          code  <= (out > CODE_MAX) ? 13'h1fff : out[12:0];
        end
      end
      if (k_load) begin
        if (kdiff > 16'sd127)       offset <= 8'h7f;
        else if (kdiff < -16'sd128) offset <= 8'h80;
        else                        offset <= kdiff[7:0];
      end
    end
endmodule
