// ----------------------------------------------------------------------------
// tb_tdc_reset.sv   reset test of tdc_logic from unknown states
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module tb_tdc_reset;
  localparam longint T          = 4000;    // clock period, ps
  localparam int     NSETTLE    = 384;     // settle wait of tdc_control
  localparam int     MAX_WAIT   = 700;     // cycles allowed for ready
  localparam int     MAX_CYCLES = 20000;   // whole run
  localparam int     MAX_SHOWN  = 20;      // failure lines printed

  // The DUT's flops and rst_n stay unknown until the power-up reset.
  logic clk = 1'b0, start = 1'b0, stop = 1'b0, cal = 1'b0, cmp = 1'b1;
  logic rst_n;
  logic pre_en, az_en, dn_en, up_en, st_en, ready, valid, discard, overrange;
  logic [12:0] code;
  logic [7:0]  offset;

  tdc_logic dut (.*);

  always #(T/2) clk = ~clk;             // rising edges at T/2 + k T

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= MAX_SHOWN) $display("FAIL at %0t ps: %s", $time, what);
      if (failed == MAX_SHOWN) $display("further failures are counted, not printed");
    end
  endtask

  // XOR reduction: Icarus 13 gets $isunknown of a concatenation wrong.
  logic [29:0] outs;
  assign outs = {pre_en, az_en, dn_en, up_en, st_en, ready, valid, discard,
                 overrange, code, offset};

  task automatic check_known(input string where);
    check((^outs) !== 1'bx,
          $sformatf({"unknown output %s: pre_en %b az_en %b dn_en %b up_en %b st_en %b ",
                     "ready %b valid %b discard %b overrange %b code %b offset %b"},
                    where, pre_en, az_en, dn_en, up_en, st_en, ready, valid, discard,
                    overrange, code, offset));
  endtask

  // Every clock edge while reset is released, sampled once the edge's
  // updates have settled.
  bit watch = 1'b0;
  always @(clk)
    if (watch) begin
      #1;
      if (watch) check_known(clk ? "after a rising edge" : "after a falling edge");
    end

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------

  longint t_dn_r, t_dn_f, t_up_r, t_up_f, t_st_r;
  always @(posedge dn_en) t_dn_r = $time;
  always @(negedge dn_en) t_dn_f = $time;
  always @(posedge up_en) t_up_r = $time;
  always @(negedge up_en) t_up_f = $time;
  always @(posedge st_en) t_st_r = $time;

  // ideal comparator, latched on falling edges
  always @(negedge clk) begin
    if (!st_en) cmp <= #10 1'b1;
    else if ($time >= t_st_r + 32 * ((t_dn_f - t_dn_r) - (t_up_f - t_up_r)))
      cmp <= #10 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  task automatic convert(input longint interval_ps);
    @(posedge clk);
    #500;
    fork
      begin start = 1'b1; #1000 start = 1'b0; end
      begin #(interval_ps) stop = 1'b1; #1000 stop = 1'b0; end
    join
  endtask

  task automatic wait_ready(input string name, output int cycles);
    for (cycles = 0; cycles < MAX_WAIT && ready !== 1'b1; cycles++) @(posedge clk);
    check(ready === 1'b1, $sformatf("%s: ready within %0d cycles", name, MAX_WAIT));
  endtask

  task automatic request_cal();
    @(posedge clk);
    cal = 1'b1;
    repeat (6) @(posedge clk);
    cal = 1'b0;
  endtask

  task automatic assert_reset();
    watch = 1'b0;
    rst_n = 1'b0;
  endtask

  // Release offset_ps after the edges-th rising edge (none: offset_ps after now).
  task automatic release_reset(input int edges, input longint offset_ps, input string name);
    repeat (edges) @(posedge clk);
    #(offset_ps);
    rst_n = 1'b1;
    watch = 1'b1;
    check_known({"at the release, ", name});
    #100 check_known({"100 ps after the release, ", name});
  endtask

  // Settle wait, calibration and one conversion after a release.
  task automatic run_after_release(input string name);
    int cycles;
    wait_ready(name, cycles);
    check(cycles > NSETTLE, $sformatf("%s: ready after %0d cycles, want more than %0d",
                                      name, cycles, NSETTLE));
    check(offset === 8'd0 && valid === 1'b0 && discard === 1'b0 && overrange === 1'b0,
          $sformatf("%s: after the calibration offset %0d valid %b discard %b overrange %b",
                    name, offset, valid, discard, overrange));
    convert(60000);
    check(ready === 1'b0, {name, ": ready low while converting"});
    wait_ready(name, cycles);
    check(valid === 1'b1 && discard === 1'b0 && overrange === 1'b0 && code === 13'd480,
          $sformatf("%s: 60 ns gives valid %b discard %b overrange %b code %0d, want valid 480",
                    name, valid, discard, overrange, code));
  endtask

  // Reset delay_ps into a window of a conversion (want_cal 0) or of a
  // calibration (want_cal 1).
  typedef enum {FRONT, BACK, STRETCH} window_t;

  function automatic logic window_level(input window_t window);
    case (window)
      FRONT:   return dn_en;
      BACK:    return up_en;
      default: return st_en;
    endcase
  endfunction

  task automatic cut(input window_t window, input longint delay_ps, input bit want_cal,
                     input string name);
    int i;
    for (i = 0; i < MAX_WAIT * 40 && window_level(window) !== 1'b1; i++) #100;
    #(delay_ps);
    check(window_level(window) === 1'b1 && dut.u_ctrl.is_cal === want_cal,
          $sformatf("%s: reset lands in the window, level %b calibration %b",
                    name, window_level(window), dut.u_ctrl.is_cal));
    assert_reset();
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    repeat (MAX_CYCLES) @(posedge clk);
    $display("time-out after %0d cycles", MAX_CYCLES);
    $fatal(1, "time-out");
  end

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("tb_tdc_reset.vcd");
      $dumpvars(0, tb_tdc_reset);
    end

    // Power-up
    #100 check((^outs) === 1'bx, "unknown outputs before the power-up reset");
    assert_reset();
    release_reset(10, 2000, "power-up");
    run_after_release("power-up");

    // Conversion: front window, released on a rising edge
    fork
      convert(60000);
      cut(FRONT, 2500, 1'b0, "front window");
    join
    release_reset(3, 0, "front window");
    run_after_release("front window");

    // Conversion: back window, a pulse of 1.5 ns
    fork
      convert(60000);
      cut(BACK, 500, 1'b0, "back window");
    join_any
    release_reset(0, 1500, "back window");
    wait fork;
    run_after_release("back window");

    // Conversion: stretch, released on a falling edge
    fork
      convert(60000);
      cut(STRETCH, 10 * T, 1'b0, "stretch");
    join
    release_reset(2, T / 2, "stretch");
    run_after_release("stretch");

    // Requested calibration: back window, released 1 ps before a rising edge
    request_cal();
    cut(BACK, 2000, 1'b1, "requested calibration");
    release_reset(4, T - 1, "requested calibration");

    // Calibration after reset: stretch. The previous release gets only its
    // settle wait and part of the calibration, which is the point of the cut.
    cut(STRETCH, 12 * T, 1'b1, "calibration after reset");
    release_reset(5, 1, "calibration after reset");
    run_after_release("calibration after reset");

    // Pins toggling across the reset, at periods prime to the clock
    fork
      repeat (200) #1300 start = ~start;
      repeat (150) #1700 stop  = ~stop;
      repeat (60)  #4300 cal   = ~cal;
      begin
        repeat (20) @(posedge clk);
        #700 assert_reset();
        release_reset(5, 1300, "pins toggling");
      end
    join
    run_after_release("pins toggling");

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish(0);
  end
endmodule
