// ----------------------------------------------------------------------------
// tdc_model_bench.sv   tdc_logic converting against the real-number model
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

// Each stimulus line is "phase interval" in ns: the start comes phase after a
// rising clock edge once ready is high, and the stop interval after it. Each
// result line is "code valid discard overrange decision_ns late_stops",
// read when ready rises again.
module tdc_model_bench;
  localparam real PERIOD = 4.0;

  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, stop = 1'b0, cal = 1'b0;
  logic        cmp, pre_en, az_en, dn_en, up_en, st_en;
  logic        ready, valid, discard, overrange;
  logic [12:0] code;
  logic [7:0]  offset;
  real         decision_ns;
  int          late_stops;

  tdc_logic u_logic (
    .clk(clk), .rst_n(rst_n), .start(start), .stop(stop), .cal(cal), .cmp(cmp),
    .pre_en(pre_en), .az_en(az_en), .dn_en(dn_en), .up_en(up_en), .st_en(st_en),
    .ready(ready), .valid(valid), .discard(discard), .overrange(overrange),
    .code(code), .offset(offset)
  );

  tdc_model u_core (
    .clk(clk), .pre_en(pre_en), .az_en(az_en), .dn_en(dn_en), .up_en(up_en),
    .st_en(st_en), .cmp(cmp), .decision_ns(decision_ns), .late_stops(late_stops)
  );

  always #(PERIOD / 2) clk = ~clk;

  string stimulus, results;
  int    fin, fout, count;
  real   phase, interval;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "+stimulus= not given");
    if (!$value$plusargs("results=%s", results))   $fatal(1, "+results= not given");
    fin  = $fopen(stimulus, "r");
    fout = $fopen(results, "w");
    if (fin == 0)  $fatal(1, "cannot open %s", stimulus);
    if (fout == 0) $fatal(1, "cannot open %s", results);

    // reset, settle wait and the calibration conversion
    #(3.3 * PERIOD) rst_n = 1'b1;
    wait (ready === 1'b1);
    $fdisplay(fout, "# offset %0d", $signed(offset));

    count = 0;
    while ($fscanf(fin, "%f %f", phase, interval) == 2) begin
      if (phase < 0.0 || phase >= PERIOD || interval <= 0.0)
        $fatal(1, "stimulus line %0d: phase %f, interval %f", count + 1, phase, interval);
      @(posedge clk);
      if (phase > 0.0) #(phase);
      fork
        begin
          start = 1'b1;
          #1.0 start = 1'b0;
        end
        begin
          #(interval) stop = 1'b1;
          #1.0 stop = 1'b0;
        end
      join
      @(posedge ready);
      $fdisplay(fout, "%0d %0d %0d %0d %.6f %0d", code, valid, discard, overrange,
                decision_ns, late_stops);
      count++;
    end
    $fclose(fin);
    $fclose(fout);
    if (count == 0) $fatal(1, "no stimulus read from %s", stimulus);
    $finish;
  end
endmodule
