// tdc_cosim: one input vector and one output vector around tdc_logic, for the
// ngspice wrapper generator vlnggen and the XSPICE d_cosim model.
// d_cosim connects vector bits MSB first: d_in[0] is din[5] (cmp) and
// d_out[0] is dout[29] (offset[7]).

module tdc_cosim (
  input  logic [5:0]  din,   // {cmp, cal, stop, start, rst_n, clk}
  output logic [29:0] dout   // {offset, code, overrange, discard, valid, ready,
                             //  st_en, up_en, dn_en, az_en, pre_en}
);
  tdc_logic u_logic (
    .clk(din[0]), .rst_n(din[1]), .start(din[2]), .stop(din[3]),
    .cal(din[4]), .cmp(din[5]),
    .pre_en(dout[0]), .az_en(dout[1]), .dn_en(dout[2]), .up_en(dout[3]),
    .st_en(dout[4]), .ready(dout[5]), .valid(dout[6]), .discard(dout[7]),
    .overrange(dout[8]), .code(dout[21:9]), .offset(dout[29:22])
  );
endmodule
