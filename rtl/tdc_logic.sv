// ----------------------------------------------------------------------------
// tdc_logic.sv   logic top of the TDC
// ----------------------------------------------------------------------------

module tdc_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,
  input  logic        cal,
  input  logic        cmp,
  output logic        pre_en,
  output logic        az_en,
  output logic        dn_en,
  output logic        up_en,
  output logic        st_en,
  output logic        ready,
  output logic        valid,
  output logic        discard,
  output logic        overrange,
  output logic [12:0] code,
  output logic [7:0]  offset
);
  logic rst_m, rst_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_s, rst_m} <= 2'b00;
    else        {rst_s, rst_m} <= {rst_m, 1'b1};

  logic       arm, clr, st_stop, cal_mode, cal_go, ready_q;
  logic       start_flag, run_n, s3;
  logic [7:0] n;
  logic [6:0] f;
  logic       stat_clr, res_load, k_load, ovr;

  tdc_splitter u_split (
    .clk(clk), .rst_n(rst_s), .start(start), .stop(stop),
    .cal_mode(cal_mode), .cal_go(cal_go), .arm(arm), .clr(clr), .st_stop(st_stop),
    .start_flag(start_flag), .dn_en(dn_en), .up_en(up_en), .st_en(st_en),
    .run_n(run_n), .s3(s3)
  );

  tdc_control u_ctrl (
    .clk(clk), .rst_n(rst_s), .cal(cal), .cmp(cmp),
    .s3(s3), .run_n(run_n), .st_en(st_en),
    .arm(arm), .clr(clr), .st_stop(st_stop), .cal_mode(cal_mode), .cal_go(cal_go),
    .ready_q(ready_q), .n(n), .f(f),
    .stat_clr(stat_clr), .res_load(res_load), .k_load(k_load), .ovr(ovr)
  );

  tdc_combine u_comb (
    .clk(clk), .rst_n(rst_s), .n(n), .f(f),
    .stat_clr(stat_clr), .res_load(res_load), .k_load(k_load), .ovr(ovr),
    .code(code), .offset(offset), .valid(valid), .discard(discard),
    .overrange(overrange)
  );

  // Precharge and offset storage stop at the start edge, return at the end
  // of the conversion when the control clears the flags.
  assign pre_en = ~start_flag;
  assign az_en  = ~start_flag;
  assign ready  = ready_q & ~start_flag;
endmodule
