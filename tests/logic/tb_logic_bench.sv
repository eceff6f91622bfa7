// ----------------------------------------------------------------------------
// tb_logic_bench.sv   tdc_logic checked against the stretcher model
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_logic_bench;
  localparam real     PERIOD     = 4.0;         // ns, 250 MHz
  localparam longint  PERIOD_FS  = 4_000_000;
  localparam longint  LSB_FS     = 125_000;
  localparam int      NMAX       = 252;         // N that ends a conversion overrange
  localparam int      CODE_MIN   = 33;          // least code emitted
  localparam real     TOLERANCE  = 1.0;         // LSB, code against the expected code
  localparam real     READY_NS   = 440.0;       // ready after the stop
  localparam int      CAL_CYCLES = 200;         // a calibration request, to ready
  localparam int      NRANDOM    = 10_000;
  localparam longint  RANDOM_MAX = 1_050_000_000;   // fs
  localparam longint  SEED       = 64'h1F2E_3D4C_5B6A_7988;
  localparam int      MAX_CYCLES = 4_000_000;   // whole run
  localparam int      MAX_SHOWN  = 30;          // failure lines printed

  // The preamplifier lag of the nominal model (11 ns) is 2.75 counts of the
  // ramp, and the latch reads it on the next falling edge, so the calibration
  // stores 3. The model's noise can move that by one count.
  localparam int      K_NOMINAL  = 3;
  localparam int      K_SPREAD   = 1;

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

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= MAX_SHOWN) $display("FAIL at %.3f ns: %s", $realtime, what);
      if (failed == MAX_SHOWN) $display("further failures are counted, not printed");
    end
  endtask

  function automatic longint now_fs();
    return longint'($realtime * 1.0e6);
  endfunction

  // Probes
  int     stretches = 0, k_loads = 0;
  longint ready_rise_fs;
  always @(posedge st_en) stretches++;
  always @(posedge ready) ready_rise_fs = now_fs();
  always @(negedge clk) if (u_logic.k_load) k_loads++;

  // The model's calibration. A front window that opens with the start pin
  // low belongs to a calibration. Its ramp count is read from cmp as the
  // logic's fine counter reads it, and its windows must be one period apart.
  bit     cal_window = 1'b0;
  int     ramp_count = 0;
  int     k_model    = 0;       // count of the latest calibration less 32
  real    k_real     = 0.0;     // decision of the latest calibration less 32, LSB
  real    cal_apart_ns = 0.0;
  longint dn_rise_fs;
  always @(posedge dn_en) begin
    cal_window = (start === 1'b0);
    dn_rise_fs = now_fs();
  end
  always @(posedge up_en) if (cal_window) cal_apart_ns = real'(now_fs() - dn_rise_fs) * 1.0e-6;
  always @(posedge st_en) ramp_count = 0;
  always @(posedge clk) if (st_en && cmp) ramp_count++;
  always @(negedge st_en)
    if (cal_window) begin
      k_model = ramp_count - 32;
      k_real  = decision_ns / PERIOD - 32.0;
    end

  // Figures
  int  conversions = 0, valid_codes = 0, discards = 0, overranges = 0;
  int  codes_read = 0;
  real longest_ns = 0.0, error_low = 0.0, error_high = 0.0;
  real ready_worst_ns = 0.0;

  initial begin
    repeat (MAX_CYCLES) @(posedge clk);
    $display("time-out after %0d cycles", MAX_CYCLES);
    $fatal(1, "time-out");
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // xorshift64*, fixed seed
  longint unsigned state = SEED;
  function automatic longint unsigned draw(input longint unsigned range);
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return ((state * 64'h2545F4914F6CDD1D) >> 11) % range;
  endfunction

  task automatic wait_ready(input int cycles, input string name);
    int i;
    for (i = 0; i < cycles && ready !== 1'b1; i++) @(posedge clk);
    check(ready === 1'b1, $sformatf("%s: ready within %0d cycles", name, cycles));
    wait (ready === 1'b1);
  endtask

  task automatic pulse_cal();
    cal = 1'b1;
    repeat (6) @(posedge clk);
    cal = 1'b0;
  endtask

  // Offset against the nominal parameters, and exactly against the count of
  // the model's own calibration
  task automatic check_offset(input string name);
    int k;
    k = int'($signed(offset));
    check(k >= K_NOMINAL - K_SPREAD && k <= K_NOMINAL + K_SPREAD,
          $sformatf("%s: offset %0d, want %0d to %0d", name, k,
                    K_NOMINAL - K_SPREAD, K_NOMINAL + K_SPREAD));
    check(k == k_model, $sformatf("%s: offset %0d, want %0d from the model's calibration count",
                                  name, k, k_model));
    check(cal_apart_ns == PERIOD,
          $sformatf("%s: calibration windows open %.6f ns apart", name, cal_apart_ns));
  endtask

  // Result of a conversion from a start phase_fs after a rising edge and a
  // stop interval_fs later (none if interval_fs is 0). The rising edge after
  // the stop ends the count, so N follows from the times alone. Every
  // interval shorter than a period must be discarded, and one less than an
  // LSB longer may be.
  //
  // The latch rounds every decision up to the next falling edge, and the
  // calibration's count has rounded off k_model less k_real of the model's
  // offset. A code is therefore held against interval / 125 ps moved by
  // both, and what is left is the count's quantization of ±0.5 LSB and the
  // model's noise of 0.09 LSB rms.
  task automatic judge(input longint phase_fs, input longint interval_fs, input string name);
    longint periods;
    int     n;
    real    ideal, expected, error;
    bit     want_valid, want_discard, want_overrange, may_discard, good;

    conversions++;
    if (discard === 1'b1)   discards++;
    if (overrange === 1'b1) overranges++;
    if (interval_fs > 0) begin
      periods = (phase_fs + interval_fs + PERIOD_FS - 1) / PERIOD_FS;
      n       = int'(periods) - 1;
    end else n = NMAX;
    ideal    = real'(interval_fs) / real'(LSB_FS);
    expected = ideal + k_real - real'(k_model) + 0.5;

    want_overrange = (n >= NMAX);
    may_discard    = !want_overrange && interval_fs < PERIOD_FS + LSB_FS;
    want_discard   = !want_overrange && (n == 0 || interval_fs < PERIOD_FS);
    want_valid     = !want_overrange && !may_discard;

    if (want_overrange)
      check(overrange === 1'b1 && valid === 1'b0 && discard === 1'b0,
            $sformatf("%s: N %0d, valid %b discard %b overrange %b, want overrange",
                      name, n, valid, discard, overrange));
    else if (want_discard)
      check(discard === 1'b1 && valid === 1'b0 && overrange === 1'b0,
            $sformatf("%s: N %0d, valid %b discard %b overrange %b, want discard",
                      name, n, valid, discard, overrange));
    else if (want_valid)
      check(valid === 1'b1 && discard === 1'b0 && overrange === 1'b0,
            $sformatf("%s: N %0d, valid %b discard %b overrange %b, want valid",
                      name, n, valid, discard, overrange));
    else
      check((valid ^ discard) === 1'b1 && overrange === 1'b0,
            $sformatf("%s: N %0d, valid %b discard %b overrange %b, want valid or discard",
                      name, n, valid, discard, overrange));

    if (valid === 1'b1 && !want_overrange && !want_discard) begin
      error = real'(code) - expected;
      good  = int'(code) >= CODE_MIN && error >= -TOLERANCE && error <= TOLERANCE;
      check(good, $sformatf("%s: code %0d, expected %.3f", name, code, expected));
      if (good) begin
        valid_codes++;
        if (interval_fs * 1.0e-6 > longest_ns) longest_ns = interval_fs * 1.0e-6;
      end
      if (codes_read == 0 || error < error_low)  error_low  = error;
      if (codes_read == 0 || error > error_high) error_high = error;
      codes_read++;
    end
  endtask

  // One conversion, the start phase_fs after a rising edge once ready is
  // high. With interval_fs of 0 the stop never comes.
  task automatic convert(input longint phase_fs, input longint interval_fs, input string name);
    longint stop_fs;
    int     bound;
    real    ready_ns;

    check(ready === 1'b1, {name, ": ready before the start"});
    @(posedge clk);
    #(real'(phase_fs) * 1.0e-6);
    fork
      begin
        start = 1'b1;
        #0.001 check(ready === 1'b0, {name, ": ready falls at the start"});
        #0.999 start = 1'b0;
      end
      if (interval_fs > 0) begin
        #(real'(interval_fs) * 1.0e-6);
        stop    = 1'b1;
        stop_fs = now_fs();
        #1.0 stop = 1'b0;
      end
    join

    bound = (interval_fs > 0) ? int'(interval_fs / PERIOD_FS) + 140 : NMAX + 60;
    wait_ready(bound, name);
    if (interval_fs > 0) begin
      ready_ns = real'(ready_rise_fs - stop_fs) * 1.0e-6;
      check(ready_ns > 0.0 && ready_ns <= READY_NS,
            $sformatf("%s: ready %.3f ns after the stop", name, ready_ns));
      if (ready_ns > ready_worst_ns) ready_worst_ns = ready_ns;
    end
    judge(phase_fs, interval_fs, name);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  longint phase_fs, interval_fs;
  int     k, i, stretch_mark, load_mark;
  logic [12:0] old_code;
  logic        old_valid, old_discard, old_overrange;
  longint      swept[2] = '{1_000_000, 62_500};

  initial begin
    // Reset, settle wait and the calibration after reset
    #(3.3 * PERIOD) rst_n = 1'b1;
    wait_ready(600, "calibration after reset");
    check(stretches == 1 && k_loads == 1,
          $sformatf("calibration after reset: %0d stretches, %0d offset loads, want one each",
                    stretches, k_loads));
    check_offset("calibration after reset");
    $display("offset %0d after reset, the model's calibration decides %.3f LSB over 32",
             $signed(offset), k_real);

    // Directed intervals
    convert(1_000_000, 4_000_000, "4 ns");
    convert(1_000_000, 60_000_000, "60 ns");
    convert(1_000_000, 1_000_000_000, "1000 ns");
    convert(1_000_000, 1_008_000_000, "1008 ns");

    // Inside the last LSB below a period, at start phases across the period
    for (k = 0; k < 16; k++) begin
      phase_fs = 125_000 + k * 250_000;
      convert(phase_fs, PERIOD_FS - LSB_FS / 2,
              $sformatf("T - 1/2 LSB, phase %.4f ns", phase_fs * 1.0e-6));
      convert(phase_fs, PERIOD_FS - LSB_FS / 8,
              $sformatf("T - 1/8 LSB, phase %.4f ns", phase_fs * 1.0e-6));
    end

    // One LSB either side of every period, with the stop clear of the
    // clock edges and with it straddling them
    foreach (swept[s])
      for (k = 1; k <= NMAX; k++) begin
        convert(swept[s], k * PERIOD_FS - LSB_FS,
                $sformatf("%0d T - 1 LSB, phase %.4f ns", k, swept[s] * 1.0e-6));
        convert(swept[s], k * PERIOD_FS + LSB_FS,
                $sformatf("%0d T + 1 LSB, phase %.4f ns", k, swept[s] * 1.0e-6));
      end

    // Missing stop
    convert(1_000_000, 0, "missing stop");

    // Start while busy, once between start and stop and once in the stretch
    stretch_mark = stretches;
    fork
      convert(700_000, 60_000_000, "start while busy");
      begin
        wait (start === 1'b1);
        #25.3  start = 1'b1;
        #1.0   start = 1'b0;
        #100.0 start = 1'b1;
        #1.0   start = 1'b0;
      end
    join
    check(stretches - stretch_mark == 1,
          $sformatf("start while busy: %0d stretches, want 1", stretches - stretch_mark));
    repeat (20) begin
      @(posedge clk);
      check(ready === 1'b1 && dn_en === 1'b0, "start while busy: no conversion after it");
    end

    // Stop without a start
    {old_valid, old_discard, old_overrange, old_code} = {valid, discard, overrange, code};
    stretch_mark = stretches;
    @(posedge clk);
    #1.3 stop = 1'b1;
    #1.0 stop = 1'b0;
    repeat (40) begin
      @(posedge clk);
      check(ready === 1'b1 && up_en === 1'b0 && dn_en === 1'b0,
            "stop without a start: logic stays idle and ready");
    end
    check(stretches == stretch_mark && {valid, discard, overrange, code} ===
          {old_valid, old_discard, old_overrange, old_code},
          "stop without a start: status and code unchanged");
    convert(1_000_000, 60_000_000, "60 ns after a stop without a start");

    // Calibration while idle
    stretch_mark = stretches;
    load_mark    = k_loads;
    @(posedge clk);
    #0.5 pulse_cal();
    check(ready === 1'b0, "calibration while idle: ready low");
    wait_ready(CAL_CYCLES, "calibration while idle");
    check(stretches - stretch_mark == 1 && k_loads - load_mark == 1,
          $sformatf("calibration while idle: %0d stretches, %0d offset loads, want one each",
                    stretches - stretch_mark, k_loads - load_mark));
    check_offset("calibration while idle");
    convert(1_000_000, 60_000_000, "60 ns after a calibration");

    // Calibration asked for during a conversion: the conversion keeps its
    // code, then the calibration runs before ready returns for good.
    stretch_mark = stretches;
    load_mark    = k_loads;
    check(ready === 1'b1, "calibration during a conversion: ready before the start");
    @(posedge clk);
    #1.0;
    fork
      begin
        start = 1'b1;
        #0.001 check(ready === 1'b0, "calibration during a conversion: ready falls at the start");
        #0.999 start = 1'b0;
      end
      begin #60.0 stop = 1'b1; #1.0 stop = 1'b0; end
      begin #20.3 pulse_cal(); end
    join
    repeat (2 * CAL_CYCLES) @(posedge clk);
    check(ready === 1'b1, "calibration during a conversion: ready at the end");
    check(stretches - stretch_mark == 2 && k_loads - load_mark == 1,
          $sformatf("calibration during a conversion: %0d stretches, %0d offset loads, want 2 and 1",
                    stretches - stretch_mark, k_loads - load_mark));
    check_offset("calibration during a conversion");
    judge(1_000_000, 60_000_000, "calibration during a conversion");

    // Calibration asked for two periods ahead of a start, which wins
    stretch_mark = stretches;
    load_mark    = k_loads;
    @(posedge clk);
    #0.5 cal = 1'b1;
    #(2.0 * PERIOD + 0.5);
    fork
      begin
        start = 1'b1;
        #0.001 check(ready === 1'b0, "calibration ahead of a start: ready falls at the start");
        #0.999 start = 1'b0;
      end
      begin #60.0 stop = 1'b1; #1.0 stop = 1'b0; end
      begin repeat (6) @(posedge clk); cal = 1'b0; end
    join
    repeat (2 * CAL_CYCLES) @(posedge clk);
    check(ready === 1'b1, "calibration ahead of a start: ready at the end");
    check(stretches - stretch_mark == 2 && k_loads - load_mark == 1,
          $sformatf("calibration ahead of a start: %0d stretches, %0d offset loads, want 2 and 1",
                    stretches - stretch_mark, k_loads - load_mark));
    check_offset("calibration ahead of a start");
    judge(1_000_000, 60_000_000, "calibration ahead of a start");

    // Random intervals at random start phases. A stop that lands exactly on
    // a rising edge is drawn again, because the flop would race it.
    for (i = 0; i < NRANDOM; i++) begin
      do begin
        phase_fs    = 1 + longint'(draw(PERIOD_FS - 1));
        interval_fs = 1 + longint'(draw(RANDOM_MAX));
      end while ((phase_fs + interval_fs) % PERIOD_FS == 0);
      convert(phase_fs, interval_fs, $sformatf("random %0d, %.6f ns at phase %.6f ns",
                                                i, interval_fs * 1.0e-6, phase_fs * 1.0e-6));
    end

    $display("%0d conversions, %0d discarded, %0d overrange", conversions, discards, overranges);
    $display("%0d valid codes within %.1f LSB of the expected code", valid_codes, TOLERANCE);
    $display("code error from %.3f to %.3f LSB, ready at most %.3f ns after the stop",
             error_low, error_high, ready_worst_ns);
    $display("offset %0d at the end, %0d stops taken late by the model", $signed(offset),
             late_stops);
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("longest_ns = %.3f", longest_ns);
    $finish;
  end
endmodule
