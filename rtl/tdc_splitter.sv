// ----------------------------------------------------------------------------
// tdc_splitter.sv   input multiplexers, synchronisers and fine windows
// ----------------------------------------------------------------------------

// The flops that end the front and back windows are both made here, so they
// are one flop type with the same fan-out. A window's fine time ends on the
// rising edge that sets q, but the window itself closes on the falling edge
// after it, when qn follows q. Both windows are padded by the same half
// period, which leaves their difference alone, and no window is shorter than
// the padding: a stop just before a rising edge no longer makes a runt that
// the drivers in the core would lose.
/* verilator lint_off DECLFILENAME */
module tdc_win (
  input  logic clk,
  input  logic rst_n,   // reset, synchronously released
  input  logic flag,    // asynchronous flag that opens the window
  input  logic d,       // data into the window-ending flop
  output logic en,      // window: flag & ~qn
  output logic q,       // the window-ending flop, rising edge
  output logic qn,      // q on the following falling edge: closes the window
  output logic q_s      // q resampled one period later
);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else        q <= d;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) qn <= 1'b0;
    else        qn <= q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q_s <= 1'b0;
    else        q_s <= q;

  assign en = flag & ~qn;
endmodule
/* verilator lint_on DECLFILENAME */

module tdc_splitter (
  input  logic clk,
  input  logic rst_n,      // reset, synchronously released
  input  logic start,      // pin
  input  logic stop,       // pin
  input  logic cal_mode,   // 1: multiplexers take the calibration edges
  input  logic cal_go,     // calibration edge request (clk domain)
  input  logic arm,        // a start edge may set the start flag
  input  logic clr,        // holds both flags cleared
  input  logic st_stop,    // ends the stretch window
  output logic start_flag,
  output logic dn_en,
  output logic up_en,
  output logic st_en,
  output logic run_n,      // N counter enable: s2 & ~p2
  output logic s3          // start seen, settled
);
  // Calibration edges: two falling-edge flops of the same kind, one period
  // apart. c1 stands in for start, c2 for stop.
  logic c1, c2;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) c1 <= 1'b0;
    else        c1 <= cal_go;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) c2 <= 1'b0;
    else        c2 <= c1;

  logic start_mux, stop_mux;
  assign start_mux = cal_mode ? c1 : start;
  assign stop_mux  = cal_mode ? c2 : stop;

  // Flags: set by rising edges of the multiplexed inputs, cleared
  // asynchronously by reset or by the control's clear.
  logic flag_rst, stop_flag;
  assign flag_rst = ~rst_n | clr;

  always_ff @(posedge start_mux or posedge flag_rst)
    if (flag_rst) start_flag <= 1'b0;
    else          start_flag <= start_flag | arm;   // a busy start is ignored

  always_ff @(posedge stop_mux or posedge flag_rst)
    if (flag_rst) stop_flag <= 1'b0;
    else          stop_flag <= start_flag;          // armed from the start

  // Front chain: first stage s1 here, the window-ending second stage s2 in
  // u_front. The back window-ending flop p1 is in u_back. The N counter runs
  // on the rising-edge flops, s2 & ~p2; the stretch window opens on the
  // falling edge that closes the back window.
  logic s1, s2, p1n, p2;
  /* verilator lint_off UNUSEDSIGNAL */
  logic s2n, p1;         // used inside tdc_win only
  /* verilator lint_on UNUSEDSIGNAL */
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) s1 <= 1'b0;
    else        s1 <= start_flag;

  tdc_win u_front (
    .clk(clk), .rst_n(rst_n), .flag(start_flag), .d(s1),
    .en(dn_en), .q(s2), .qn(s2n), .q_s(s3)
  );

  tdc_win u_back (
    .clk(clk), .rst_n(rst_n), .flag(stop_flag), .d(stop_flag),
    .en(up_en), .q(p1), .qn(p1n), .q_s(p2)
  );

  assign run_n = s2 & ~p2;
  assign st_en = p1n & ~st_stop;
endmodule
