// ----------------------------------------------------------------------------
// tdc_model.sv   real-number model of the stretcher core
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

// The front window discharges cf at front_slope and the back window returns
// charge at back_slope, each over its fine time, on the plane
//
//   v_cf = plane_v0 - front_slope * tf + back_slope * tb + dev_kind(tf, tb)
//
// where dev_kind is the measured deviation from that plane for the kind of
// the conversion: windows apart (0), stop inside the front window's padding
// (1), or stop inside the front fine time (2). The fine times are read from
// the logic's edges: each runs from the window's opening to the last rising
// clock edge before it closes. Cst runs down from ramp_v0 at ramp_slope from
// the stretch window's opening, and the preamplifier decides when
//
//   v_cst(t - lag(v_cf)) = v_cf + offset(v_cf) + noise
//
// The latch takes that decision at each falling clock edge, with a fresh
// noise draw each time, and cmp stays low until the stretch window closes.
// A stop closer than flop_setup before the rising edge that ends its fine
// time is taken by the real window-ending flop one period later. The logic
// then counts one more period and the back window lasts one more, which
// leaves cf (back_slope - front_slope) * period higher for the same count.
module tdc_model (
  input  logic clk,
  input  logic pre_en,
  input  logic az_en,
  input  logic dn_en,
  input  logic up_en,
  input  logic st_en,
  output logic cmp,
  output real  decision_ns,   // preamplifier decision after the ramp start
  output int   late_stops     // stops that the window-ending flop took late
);
  localparam int KINDS   = 3;
  localparam int MAXAXIS = 8;
  localparam int MAXCM   = 8;

  // ---- parameters, from the file named by +model_params= -------------------
  real front_slope, back_slope, plane_v0;      // V/ns, V/ns, V
  real ramp_slope, ramp_v0;                    // V/ns, V
  real period;                                 // ns
  real noise_v;                                // V rms at the comparator
  real flop_setup;                             // ns
  longint unsigned seed;
  int  ncm;
  real cm_v[MAXCM], cm_offset[MAXCM], cm_lag[MAXCM];
  int  ntf[KINDS], ntb[KINDS];
  real tf_axis[KINDS][MAXAXIS], tb_axis[KINDS][MAXAXIS];
  real dev[KINDS][MAXAXIS][MAXAXIS];
  bit  dev_ok[KINDS][MAXAXIS][MAXAXIS];

  // ---- parameter file --------------------------------------------------------
  // Lines of "key value ...", # comments. Every key must appear once.
  string path;
  int    fd;

  function automatic real read_real(input string key);
    real value;
    if ($fscanf(fd, "%f", value) != 1) $fatal(1, "model parameters: %s: value missing or not a number", key);
    return value;
  endfunction

  function automatic int read_int(input string key);
    int value;
    if ($fscanf(fd, "%d", value) != 1) $fatal(1, "model parameters: %s: value missing or not a number", key);
    return value;
  endfunction

  task automatic read_params();
    string key;
    int    seen;
    int    k, n, i, j;
    seen = 0;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model parameters: +model_params= not given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
    while ($fscanf(fd, "%s", key) == 1) begin
      if (key.substr(0, 0) == "#") begin
        void'($fgets(key, fd));
        continue;
      end
      case (key)
        "front_slope": begin front_slope = read_real(key); seen |= 1 << 0; end
        "back_slope":  begin back_slope  = read_real(key); seen |= 1 << 1; end
        "plane_v0":    begin plane_v0    = read_real(key); seen |= 1 << 2; end
        "ramp_slope":  begin ramp_slope  = read_real(key); seen |= 1 << 3; end
        "ramp_v0":     begin ramp_v0     = read_real(key); seen |= 1 << 4; end
        "period":      begin period      = read_real(key); seen |= 1 << 5; end
        "noise_v":     begin noise_v     = read_real(key); seen |= 1 << 6; end
        "flop_setup":  begin flop_setup  = read_real(key); seen |= 1 << 7; end
        "seed":        begin seed = longint'(read_int(key)); seen |= 1 << 8; end
        "comparator": begin
          ncm = read_int(key);
          if (ncm < 1 || ncm > MAXCM) $fatal(1, "model parameters: comparator points %0d", ncm);
          for (i = 0; i < ncm; i++) begin
            cm_v[i]      = read_real(key);
            cm_offset[i] = read_real(key);
            cm_lag[i]    = read_real(key);
          end
          seen |= 1 << 9;
        end
        "table": begin
          k = read_int(key);
          if (k < 0 || k >= KINDS) $fatal(1, "model parameters: table kind %0d", k);
          ntf[k] = read_int(key);
          ntb[k] = read_int(key);
          if (ntf[k] < 2 || ntf[k] > MAXAXIS || ntb[k] < 2 || ntb[k] > MAXAXIS)
            $fatal(1, "model parameters: table %0d is %0d x %0d", k, ntf[k], ntb[k]);
          for (i = 0; i < ntf[k]; i++) tf_axis[k][i] = read_real(key);
          for (j = 0; j < ntb[k]; j++) tb_axis[k][j] = read_real(key);
          // one flag and one deviation a point, tb running fastest
          for (i = 0; i < ntf[k]; i++)
            for (j = 0; j < ntb[k]; j++) begin
              n = read_int(key);
              dev_ok[k][i][j] = (n != 0);
              dev[k][i][j]    = read_real(key);
            end
          seen |= 1 << (10 + k);
        end
        default: $fatal(1, "model parameters: unknown key %s", key);
      endcase
    end
    $fclose(fd);
    if (seen != (1 << 13) - 1) $fatal(1, "model parameters: keys missing (mask %h)", seen);
    if (ramp_slope <= 0.0 || period <= 0.0) $fatal(1, "model parameters: ramp_slope and period must be positive");
    if ($test$plusargs("model_quiet_noise")) noise_v = 0.0;
  endtask

  // ---- deviation tables --------------------------------------------------------
  // Piecewise linear on triangles that split each cell along its rising
  // diagonal, so that a kind whose cases fill only the part below a rising
  // line (stop inside the front fine time) is interpolated from its own
  // cases. A point outside the axes takes the nearest edge.
  function automatic int tf_cell(input int k, input real x);
    int i;
    for (i = 0; i < ntf[k] - 2; i++) if (x < tf_axis[k][i + 1]) return i;
    return ntf[k] - 2;
  endfunction

  function automatic int tb_cell(input int k, input real x);
    int i;
    for (i = 0; i < ntb[k] - 2; i++) if (x < tb_axis[k][i + 1]) return i;
    return ntb[k] - 2;
  endfunction

  function automatic real deviation(input int k, input real tf, input real tb);
    int  i, j;
    real u, v, d00, d10, d01, d11;
    i = tf_cell(k, tf);
    j = tb_cell(k, tb);
    u = (tf - tf_axis[k][i]) / (tf_axis[k][i + 1] - tf_axis[k][i]);
    v = (tb - tb_axis[k][j]) / (tb_axis[k][j + 1] - tb_axis[k][j]);
    u = (u < 0.0) ? 0.0 : (u > 1.0) ? 1.0 : u;
    v = (v < 0.0) ? 0.0 : (v > 1.0) ? 1.0 : v;
    d00 = dev[k][i][j];
    d10 = dev[k][i + 1][j];
    d01 = dev[k][i][j + 1];
    d11 = dev[k][i + 1][j + 1];
    if ((u >= v || !dev_ok[k][i][j + 1]) && dev_ok[k][i][j] && dev_ok[k][i + 1][j] && dev_ok[k][i + 1][j + 1])
      return d00 + u * (d10 - d00) + v * (d11 - d10);
    if (dev_ok[k][i][j] && dev_ok[k][i][j + 1] && dev_ok[k][i + 1][j + 1])
      return d00 + v * (d01 - d00) + u * (d11 - d01);
    $fatal(1, "model: no cases of kind %0d around tf %f ns, tb %f ns", k, tf, tb);
    return 0.0;
  endfunction

  // ---- comparator against common mode -------------------------------------------
  function automatic real cm_value(input int lag, input int i);
    return (lag != 0) ? cm_lag[i] : cm_offset[i];
  endfunction

  // offset (lag = 0) or lag (lag = 1) at the cf voltage v
  function automatic real by_cm(input int lag, input real v);
    int i;
    if (ncm == 1 || v <= cm_v[0]) return cm_value(lag, 0);
    for (i = 0; i < ncm - 1; i++)
      if (v < cm_v[i + 1])
        return cm_value(lag, i) + (v - cm_v[i]) * (cm_value(lag, i + 1) - cm_value(lag, i))
                                  / (cm_v[i + 1] - cm_v[i]);
    return cm_value(lag, ncm - 1);
  endfunction

  // ---- seeded noise ---------------------------------------------------------------
  // xorshift64* and Box-Muller, the same sequence in every simulator
  longint unsigned state;

  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // ---- window edges -------------------------------------------------------------------
  real t_rise, t_dn_on, t_dn_off, t_front_end, t_up_on, t_up_off, t_back_end;
  real v_cf, t_decide;
  bit  deciding;

  initial begin
    read_params();
    state       = seed ^ 64'h9E3779B97F4A7C15;
    cmp         = 1'b1;
    deciding    = 1'b0;
    decision_ns = 0.0;
    late_stops  = 0;
    t_rise      = -1.0e9;
  end

  always @(posedge clk) t_rise = $realtime;

  always @(posedge dn_en) t_dn_on = $realtime;

  always @(negedge dn_en) begin
    t_dn_off    = $realtime;
    t_front_end = t_rise;
  end

  always @(posedge up_en) t_up_on = $realtime;

  always @(negedge up_en) begin
    t_up_off   = $realtime;
    t_back_end = t_rise;
  end

  // cf at the ramp start, once every edge of this instant has been seen
  always @(posedge st_en) begin
    real tf, tb, t_st;
    int  kind;
    t_st = $realtime;
    #0.001;
    tf = t_front_end - t_dn_on;
    tb = t_back_end - t_up_on;
    if (t_up_on >= t_dn_off)         kind = 0;
    else if (t_up_on >= t_front_end) kind = 1;
    else                             kind = 2;
    v_cf = plane_v0 - front_slope * tf + back_slope * tb + deviation(kind, tf, tb);
    if (tb < flop_setup) begin
      v_cf += (back_slope - front_slope) * period;
      late_stops++;
    end
    t_decide    = t_st + (ramp_v0 - v_cf - by_cm(0, v_cf)) / ramp_slope + by_cm(1, v_cf);
    decision_ns = t_decide - t_st;
    deciding    = 1'b1;
  end

  // ---- latch ---------------------------------------------------------------------------
  always @(negedge clk) begin
    if (!st_en) begin
      deciding = 1'b0;
      cmp <= #0.01 1'b1;
    end else if (deciding && $realtime >= t_decide + gauss() * noise_v / ramp_slope) begin
      deciding = 1'b0;
      cmp <= #0.01 1'b0;
    end
  end

  // precharge and offset storage carry no state of their own here
  wire unused = pre_en ^ az_en;
endmodule
