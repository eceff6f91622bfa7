// ----------------------------------------------------------------------------
// tdc_cosim.sv   vector wrapper for d_cosim
// ----------------------------------------------------------------------------

// d_cosim takes each vector most significant bit first, so the netlist lists
// both vectors from the top bit down.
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
