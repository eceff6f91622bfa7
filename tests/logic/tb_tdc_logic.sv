// ----------------------------------------------------------------------------
// tb_tdc_logic.sv   self-checking testbench of tdc_logic
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module tb_tdc_logic;
  localparam longint T = 4000;          // clock period, ps

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, stop = 1'b0, cal = 1'b0, cmp = 1'b1;
  logic pre_en, az_en, dn_en, up_en, st_en, ready, valid, discard, overrange;
  logic [12:0] code;
  logic [7:0]  offset;

  tdc_logic dut (.*);

  always #(T/2) clk = ~clk;             // rising edges at T/2 + k T

  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL t=%0t ps: %s", $time, what);
    end
  endtask

  // Window and timing probes.
  longint t_dn_r, t_dn_f, t_up_r, t_up_f, t_st_r, t_pre_r, t_ready_r;
  always @(posedge dn_en)  t_dn_r    = $time;
  always @(negedge dn_en)  t_dn_f    = $time;
  always @(posedge up_en)  t_up_r    = $time;
  always @(negedge up_en)  t_up_f    = $time;
  always @(posedge st_en)  t_st_r    = $time;
  always @(posedge pre_en) t_pre_r   = $time;
  always @(posedge ready)  t_ready_r = $time;

  // ideal comparator, latched on falling edges
  longint cmp_extra = 0;                // extra comparator delay, ps
  bit     cmp_stuck = 1'b0;             // never crosses
  always @(negedge clk) begin
    if (!st_en) cmp <= #10 1'b1;
    else if (!cmp_stuck &&
             $time >= t_st_r + 32 * ((t_dn_f - t_dn_r) - (t_up_f - t_up_r)) + cmp_extra)
      cmp <= #10 1'b0;
  end

  // XOR reduction: Icarus 13 gets $isunknown of a concatenation wrong.
  logic [29:0] outs;
  assign outs = {pre_en, az_en, dn_en, up_en, st_en, ready, valid, discard,
                 overrange, code, offset};
  function automatic bit known();
    return (^outs) !== 1'bx;
  endfunction

  task automatic wait_ready(input int max_cycles);
    int i;
    for (i = 0; i < max_cycles && ready !== 1'b1; i++) @(posedge clk);
    check(ready === 1'b1, $sformatf("ready within %0d cycles", max_cycles));
  endtask

  // One conversion: start off_ps after a rising edge, stop ivl_ps later.
  // window_checks is cleared for a conversion that the comparator ends
  // before its front window has run its course.
  bit window_checks = 1'b1;
  task automatic conv(input longint off_ps, input longint ivl_ps, input bit do_stop);
    @(posedge clk);
    #(off_ps);
    fork
      begin
        start = 1'b1;
        #1 check(pre_en === 0 && az_en === 0 && dn_en === 1, "start edge: pre_en, az_en down, dn_en up");
        #999 start = 1'b0;
      end
      if (do_stop) begin #(ivl_ps) stop = 1'b1; #1000 stop = 1'b0; end
    join
    check(ready === 1'b0, "ready low while converting");
    wait_ready(400);
    check(t_ready_r - t_pre_r == 28 * T,
          $sformatf("precharge %0d ps, want 28 T", t_ready_r - t_pre_r));
    // Each window is its fine time padded by half a period: it closes on
    // the falling edge after the rising edge that ends the fine time, and the
    // stretch window opens on that same falling edge.
    if (do_stop && window_checks) begin
      check(t_dn_f - t_dn_r > 3 * T / 2 && t_dn_f - t_dn_r <= 5 * T / 2,
            $sformatf("dn_en width %0d ps", t_dn_f - t_dn_r));
      check(t_up_f - t_up_r >= T / 2 && t_up_f - t_up_r <= 3 * T / 2,
            $sformatf("up_en width %0d ps", t_up_f - t_up_r));
      check(t_dn_f % T == 0 && t_up_f % T == 0,
            $sformatf("windows close on falling edges: %0d, %0d ps", t_dn_f, t_up_f));
      check(t_st_r == t_up_f, $sformatf("stretch opens at %0d ps, back window closes at %0d ps",
                                        t_st_r, t_up_f));
    end
  endtask

  task automatic expect_code(input string name, input int want);
    check(valid === 1'b1 && discard === 1'b0 && overrange === 1'b0 && code === 13'(want),
          $sformatf("%s: v=%b d=%b o=%b code=%0d, want valid code %0d",
                    name, valid, discard, overrange, code, want));
  endtask

  task automatic expect_discard(input string name, input int old_code);
    check(valid === 1'b0 && discard === 1'b1 && overrange === 1'b0 && code === 13'(old_code),
          $sformatf("%s: v=%b d=%b o=%b code=%0d, want discard, code %0d kept",
                    name, valid, discard, overrange, code, old_code));
  endtask

  task automatic expect_ovr(input string name, input int old_code);
    check(valid === 1'b0 && discard === 1'b0 && overrange === 1'b1 && code === 13'(old_code),
          $sformatf("%s: v=%b d=%b o=%b code=%0d, want overrange, code %0d kept",
                    name, valid, discard, overrange, code, old_code));
  endtask

  // Request a calibration (unless one is already running) and wait for it.
  task automatic calibrate(input longint extra, input int want_k);
    cmp_extra = extra;
    if (ready === 1'b1) begin
      @(posedge clk);
      cal = 1'b1;
      repeat (6) @(posedge clk);
      cal = 1'b0;
    end else begin
      @(negedge st_en);             // a failed attempt ends; the next one is clean
      cmp_stuck = 1'b0;
    end
    check(ready === 1'b0, "ready low during calibration");
    wait_ready(400);
    check(offset === 8'(want_k), $sformatf("K = %0d, want %0d", $signed(offset), want_k));
  endtask

  int n_at_ovr, n_st;

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("tb_tdc_logic.vcd");
      $dumpvars(0, tb_tdc_logic);
    end

    // Reset values (the X check must see the unknown outputs before reset).
    #50 check(!known(), "X check sees unknown outputs before reset");
    #50 rst_n = 1'b0;
    #100;
    check(known(), "no X on any output during reset");
    check(pre_en === 1 && az_en === 1 && dn_en === 0 && up_en === 0 && st_en === 0 &&
          ready === 0 && valid === 0 && discard === 0 && overrange === 0 &&
          code === 0 && offset === 0, "reset values");
    repeat (3) @(posedge clk);
    #500 rst_n = 1'b1;
    check(known(), "no X on any output after reset");

    // Power-up settling, then calibration after reset, ideal comparator: K = 0.
    repeat (370) @(posedge clk);
    check(ready === 1'b0 && pre_en === 1'b1 && st_en === 0,
          "ready held low while the sources settle after reset");
    wait_ready(500);
    check(known(), $sformatf("no X on any output after the reset calibration: %b", outs));
    check(offset === 8'd0, $sformatf("K after reset = %0d, want 0", $signed(offset)));
    check(t_dn_f - t_dn_r == 2 * T && t_up_f - t_up_r == T,
          $sformatf("calibration windows %0d/%0d ps", t_dn_f - t_dn_r, t_up_f - t_up_r));
    check(valid === 0 && discard === 0 && overrange === 0 && code === 0,
          "calibration leaves status and code alone");

    // Intervals.
    conv(500, T + 125, 1);          expect_code("1 T + 125 ps", 33);
    conv(1300, 60000, 1);           expect_code("60 ns", 480);
    conv(3000, T - 125, 1);         expect_discard("T - 125 ps across an edge", 480);
    conv(500, 2000, 1);             expect_discard("2 ns inside a period", 480);
    conv(2100, 1000000, 1);         expect_code("1 us", 8000);
    conv(3900, 4000, 1);            expect_discard("1 T, code 32, start late in the period", 8000);
    conv(500, T - 62, 1);           expect_discard("T - 62 ps, inside the last LSB", 8000);
    conv(3900, T - 8, 1);           expect_discard("T - 8 ps, start late in the period", 8000);
    conv(125, 2 * T - 250, 1);      expect_code("2 T - 250 ps, largest F", 62);

    // Start while busy is ignored (second start well clear of clock edges).
    fork
      conv(700, 30000, 1);
      begin #25300 start = 1'b1; #1000 start = 1'b0; end
    join
    expect_code("second start while busy ignored", 240);

    // Stop without start is ignored.
    @(posedge clk);
    #1000 stop = 1'b1;
    #1000 stop = 1'b0;
    repeat (10) begin
      @(posedge clk);
      check(ready === 1 && up_en === 0 && st_en === 0 && pre_en === 1,
            "stop without start leaves the logic idle");
    end
    expect_code("stop without start keeps the code", 240);

    // Stop never comes: overrange at N = 252.
    fork
      conv(900, 0, 0);
      begin
        @(posedge overrange);
        n_at_ovr = dut.u_ctrl.n;
      end
    join
    expect_ovr("stop never comes", 240);
    check(n_at_ovr == 252, $sformatf("overrange at N = %0d, want 252", n_at_ovr));

    // A stretch that never ends: overrange after 80 counts.
    cmp_stuck = 1'b1;
    conv(500, 8000, 1);
    cmp_stuck = 1'b0;
    expect_ovr("comparator stuck high", 240);
    check(dut.u_ctrl.f == 0, "F cleared after the conversion");

    // Comparator stuck low: the stretch ends at once, before the start is
    // seen in the control; status is still cleared and set.
    conv(1300, 60000, 1);           expect_code("60 ns", 480);
    force cmp = 1'b0;
    window_checks = 1'b0;
    conv(500, 2000, 1);
    window_checks = 1'b1;
    release cmp;
    expect_discard("comparator stuck low, N = 0", 480);

    // Calibration on request with a late comparator: K = 2, codes corrected.
    calibrate(2 * T, 2);
    check(discard === 1 && valid === 0 && overrange === 0 && code === 480,
          "calibration leaves status and code alone");
    conv(1300, 60000, 1);           expect_code("60 ns with K = 2", 480);

    // A calibration that ends overrange is retried, ready low meanwhile.
    cmp_stuck = 1'b1;
    @(posedge clk);
    cal = 1'b1;
    repeat (6) @(posedge clk);
    cal = 1'b0;
    n_st = 0;
    fork
      repeat (400) @(posedge clk);
      forever @(posedge st_en) n_st++;
    join_any
    disable fork;
    check(ready === 1'b0 && n_st >= 3, $sformatf("%0d failed calibrations retried", n_st));
    check(offset === 8'd2, "failed calibrations leave K alone");
    calibrate(0, 0);                // cmp_stuck released: the retry succeeds
    conv(500, T + 125, 1);          expect_code("1 T + 125 ps with K = 0", 33);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end
endmodule
