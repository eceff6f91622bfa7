// ----------------------------------------------------------------------------
// tdc_control.sv   sequencer, counters and calibration
// ----------------------------------------------------------------------------

module tdc_control #(
  parameter int unsigned NSETTLE = 384   // periods after reset before the first precharge
) (
  input  logic       clk,
  input  logic       rst_n,     // reset, synchronously released
  input  logic       cal,       // pin: rising edge asks for a calibration
  input  logic       cmp,       // comparator, changes just after falling edges
  input  logic       s3,        // start seen (settled)
  input  logic       run_n,     // N counter enable from the splitter
  input  logic       st_en,     // stretch window from the splitter
  output logic       arm,       // start flag may be set
  output logic       clr,       // clear the start/stop flags
  output logic       st_stop,   // conversion over: ends st_en, freezes N and F
  output logic       cal_mode,  // multiplexers on the calibration edges
  output logic       cal_go,    // fire the calibration edges
  output logic       ready_q,
  output logic [7:0] n,         // N: rising edges from e1 to the first edge after stop
  output logic [6:0] f,         // F: stretch count
  output logic       stat_clr,  // pulse: accepted start, clear valid/discard/overrange
  output logic       res_load,  // pulse: load a measurement result
  output logic       k_load,    // pulse: load the offset K
  output logic       ovr        // the finished conversion was overrange
);
  localparam int unsigned NPRE = 28;   // precharge periods
  localparam int unsigned NMAX = 252;  // N at which the conversion is overrange
  localparam int unsigned FMAX = 80;   // longest accepted stretch count
  localparam int unsigned NARB = 5;    // periods to see a start that beat a cal request

  typedef enum logic [2:0] {S_PRE, S_IDLE, S_ARB, S_FIRE, S_CONV} state_t;

  // Power-up settling. vbn settles within 1.5 us of the end of a 1 us supply
  // ramp, and a calibration run before then stores a wrong K that passes
  // every check of its own, so the first precharge waits NSETTLE periods
  // (1.54 us) after every reset, with ready low.
  localparam int unsigned SETTLE_BITS = $clog2(NSETTLE + 1);
  logic [SETTLE_BITS-1:0] settle;
  logic                   settled;
  assign settled = (settle == SETTLE_BITS'(NSETTLE));
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)        settle <= '0;
    else if (!settled) settle <= settle + 1'b1;
  state_t     state;
  logic [4:0] pc;                      // precharge / arbitration count
  logic       cal_need;                // a calibration conversion is owed
  logic       is_cal;                  // the running conversion is a calibration
  logic       fin;                     // one period after the end of a conversion

  // cal pin: two-flop synchroniser and rising-edge detect.
  logic cal_s1, cal_s2, cal_s3;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {cal_s1, cal_s2, cal_s3} <= 3'b000;
    else        {cal_s1, cal_s2, cal_s3} <= {cal, cal_s1, cal_s2};
  logic cal_rise;
  assign cal_rise = cal_s2 & ~cal_s3;

  // The latch decides after each falling edge, and the stretch window opens
  // on one. Both are taken into rising-edge flops before the counter and the
  // sequencer use them, which leaves those a whole period at 250 MHz. Each
  // stretch then loses its first count and gains one at its end, so the
  // count is unchanged and the stretch window closes one period later.
  logic st_q, cmp_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st_q  <= 1'b0;
      cmp_q <= 1'b1;
    end else begin
      st_q  <= st_en;
      cmp_q <= cmp;
    end

  // End of conversion, checked in every state; st_stop is high in S_PRE.
  logic f_ovr, n_ovr, end_evt;
  assign f_ovr   = st_q & cmp_q & (f == 7'(FMAX));
  assign n_ovr   = run_n & ~st_stop & (n == 8'(NMAX - 1));
  assign end_evt = ~st_stop & ((st_q & ~cmp_q) | f_ovr | n_ovr);

  // Counters: free to count from the splitter enables until st_stop.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n <= '0;
      f <= '0;
    end else if (state == S_PRE && pc != 5'd0) begin
      n <= '0;                         // results were taken at fin
      f <= '0;
    end else if (!st_stop) begin
      if (run_n)      n <= n + 8'd1;
      if (st_q & cmp_q & (f != 7'(FMAX))) f <= f + 7'd1;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= S_PRE;               // reset: precharge, then calibrate
      pc       <= '0;
      cal_need <= 1'b1;
      is_cal   <= 1'b0;
      arm      <= 1'b0;
      clr      <= 1'b1;
      st_stop  <= 1'b1;
      cal_mode <= 1'b0;
      cal_go   <= 1'b0;
      ready_q  <= 1'b0;
      fin      <= 1'b0;
      ovr      <= 1'b0;
      stat_clr <= 1'b0;
    end else begin
      fin      <= 1'b0;
      stat_clr <= 1'b0;
      if (end_evt) begin
        state    <= S_PRE;
        pc       <= '0;
        st_stop  <= 1'b1;
        clr      <= 1'b1;
        arm      <= 1'b0;
        ready_q  <= 1'b0;
        cal_go   <= 1'b0;
        fin      <= 1'b1;
        ovr      <= f_ovr | n_ovr;
        // A conversion that ends before its start was seen still clears
        // the status it replaces.
        if (!is_cal && state != S_CONV) stat_clr <= 1'b1;
      end else begin
        case (state)
          S_PRE: if (settled) begin
            pc <= pc + 5'd1;
            if (pc == 5'(NPRE - 2)) begin
              clr      <= 1'b0;        // flags free one period before arming
              cal_mode <= cal_need;
            end
            if (pc == 5'(NPRE - 1)) begin
              st_stop <= 1'b0;
              arm     <= 1'b1;
              if (cal_need) begin
                state  <= S_FIRE;
                is_cal <= 1'b1;
                cal_go <= 1'b1;
              end else begin
                state   <= S_IDLE;
                is_cal  <= 1'b0;
                ready_q <= 1'b1;
              end
            end
          end
          S_IDLE: begin
            if (s3) begin
              state    <= S_CONV;
              arm      <= 1'b0;
              ready_q  <= 1'b0;
              stat_clr <= 1'b1;
            end else if (cal_rise) begin
              state    <= S_ARB;       // drop ready, then look for a late start
              pc       <= '0;
              arm      <= 1'b0;
              ready_q  <= 1'b0;
              cal_need <= 1'b1;
            end
          end
          S_ARB: begin
            pc <= pc + 5'd1;
            if (s3) begin
              state    <= S_CONV;      // a start got in first: convert, then calibrate
              stat_clr <= 1'b1;
            end else if (pc == 5'(NARB - 1)) begin
              state   <= S_PRE;
              pc      <= '0;
              clr     <= 1'b1;
              st_stop <= 1'b1;
            end
          end
          S_FIRE: begin
            if (s3) begin
              state <= S_CONV;
              arm   <= 1'b0;
            end
          end
          default: ;                    // S_CONV: wait for end_evt
        endcase
      end
      // Calibration result, one period after the end.
      if (fin && is_cal && !ovr && n == 8'd1) cal_need <= 1'b0;

      // A cal edge while busy is kept, and the next precharge calibrates.
      if (cal_rise && state != S_IDLE) cal_need <= 1'b1;
    end

  assign res_load = fin & ~is_cal;
  assign k_load   = fin & is_cal & ~ovr & (n == 8'd1);
endmodule
