// ============================================================================
//  liftring_model.sv : real-number model of the liftring loop
// ============================================================================
`timescale 1ps/1fs

module liftring_model (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] band,
  input  logic [4:0] trim,
  input  logic [1:0] m_sel,
  input  logic       hold,
  input  logic       hsel,
  input  logic       pump_en,
  output logic       fb_clk,
  output logic       vmon_lo,
  output logic       vmon_hi
);

  // ==========================================================================
  //  Parameters (from the file named by +model_params=FILE)
  // ==========================================================================
  localparam int NV_MAX = 40;          // control voltages a band
  localparam int NT_MAX = 8;           // pump trims measured
  localparam int NP_MAX = 24;          // pump control voltages
  localparam int HIST   = 64;          // control-path delay line
  localparam real PS    = 1.0e-12;     // one time unit

  real vdd;                            // supply, V
  real f_ref;                          // reference, Hz (for the checks)

  // PFD and pump
  real t_rst;                          // reset pulse: both sources on, s
  real cp_offset;                      // pump's timing offset: charge follows (error - cp_offset), s
  bit  cp_offset_read;
  // Tables come in two sets: 0 from +model_params, 1 from +model_drift (the other
  // temperature end). The loop runs on set 0 until drift_begin moves it to set 1.
  int  cp_nt [2], cp_nv [2];
  real cp_trim [2][NT_MAX];            // trim codes measured
  real cp_v    [2][NP_MAX];            // control voltages measured, V
  real cp_up   [2][NT_MAX][NP_MAX];    // UP current, A
  real cp_dn   [2][NT_MAX][NP_MAX];    // DN current, A

  // filter, already scaled by the corner
  real r_lpf, c1_lpf, c2_lpf;

  // preset and monitor
  real pre_lo_v, pre_hi_v, pre_r;      // held levels (hsel 0, 1), source resistance
  real vmon_lo_v, vmon_hi_v;

  // VCO: f(band, vctrl) by band, then the control path
  int  vco_nv [2][16];
  real vco_v  [2][16][NV_MAX];
  real vco_f  [2][16][NV_MAX];
  real vco_pole_hz;                    // V-to-I and replica-bias pole
  real vco_delay;                      // and its pure delay, s

  // start-up from the release of reset, and the divider
  real t_ring_start, t_bias_start;
  real t_div;                          // ring edge to fb edge, s

  // noise from the jitter budget (absent: a noiseless model)
  real vco_pn_hz;                      // ring's white phase diffusion L(f) f^2, cycles^2/s
  real cp_in_a2hz;                     // pump's white current noise, weighted by its duty, A^2/Hz
  int  noise_seed;
  bit  [31:0] rng_state;

  // ==========================================================================
  //  State
  // ==========================================================================
  real vctrl;                          // C2 node, V
  real v_c1;                           // C1 node, V
  real v_eff;                          // control after the pole and delay, V
  real f_vco;                          // Hz
  real pe;                             // fb minus ref at the last reference edge, s
  int  pe_count;                       // reference edges with a phase error
  real pe_time;                        // that reference edge, s
  int  assert_failures;

  real fc_trim_min, fc_trim_max;       // unity gain in this band and N at trim 0 and 31, Hz
  int  fc_band, fc_n;                  // band and N they were computed for

  real i_up, i_dn;                     // pump currents now, A
  real t_last;                         // state is valid up to here, s
  real phase;                          // ring cycles since the counter's terminal count
  int  n_div;                          // the counter's ratio in use
  bit  up, dn;                         // PFD outputs
  bit  up_stop, dn_stop;               // the PFD's slip and half-period stops
  bit  fb_at_ref_rise, ref_at_fb_rise;
  bit  ring_on, bias_on;
  real t_release;                      // rst_n rise, s
  real t_ref_last, t_fb_last;
  bit  ref_waiting;                    // a reference edge whose fb edge is still to come
  real fb_due, fb_fall_due;
  real hist_t [HIST];
  real hist_v [HIST];
  int  hist_k;

  localparam real H_FINE = 5.0e-12;    // integration step, s
  real h_max = H_FINE;                 // the drift's move may raise it

  // temperature drift: the tables move linearly from set 0 to set 1
  bit  drift_loaded;
  real drift_t0, drift_len;            // start and length of the move, s (t0 < 0: none)
  bit  alone;                          // started from a given state (+model_vctrl0)

  initial begin
    fb_clk = 1'b0; vmon_lo = 1'b0; vmon_hi = 1'b0;
    up = 1'b0; dn = 1'b0; ring_on = 1'b0; bias_on = 1'b0;
    assert_failures = 0; pe = 0.0; fc_band = -1; fc_n = -1;
    fc_trim_min = 0.0; fc_trim_max = 0.0; pe_count = 0; pe_time = 0.0;
    phase = 0.0; t_last = 0.0; t_release = -1.0; t_ref_last = -1.0; t_fb_last = -1.0;
    ref_waiting = 1'b0; f_vco = 0.0; i_up = 0.0; i_dn = 0.0; hist_k = 0;
    load_params();
    load_drift();
    // the inputs settle at time zero: start a femtosecond later
    #0.001;
    n_div = 2 * (7 + m_sel);
    start_state();
  end

  // ==========================================================================
  //  Parameter file
  // ==========================================================================
  int  n_read;

  task automatic split_idx(input string s, input string pre, output bit ok,
                           output int a, output int b);
    string r, part;
    int p;
    ok = 1'b0; a = -1; b = -1;
    if (s.len() > pre.len() && s.substr(0, pre.len() - 1) == pre) begin
      r = s.substr(pre.len(), s.len() - 1);
      p = -1;
      for (int j = 0; j < r.len(); j++) if (r[j] == "_") p = j;
      if (p >= 1 && p < r.len() - 1) begin
        part = r.substr(0, p - 1);          a = part.atoi();
        part = r.substr(p + 1, r.len() - 1); b = part.atoi();
        ok = 1'b1;
      end
    end
  endtask

  task automatic split_one(input string s, input string pre, output bit ok, output int a);
    string part;
    ok = 1'b0; a = -1;
    if (s.len() > pre.len() && s.substr(0, pre.len() - 1) == pre) begin
      part = s.substr(pre.len(), s.len() - 1);
      a = part.atoi();
      ok = 1'b1;
    end
  endtask

  task automatic bad_param(input string why);
    $display("liftring_model: parameter file: %s", why);
    assert_failures++;
  endtask

  task automatic clear_tables(input int set);
    cp_nt[set] = 0;
    cp_nv[set] = 0;
    for (int c = 0; c < 16; c++) vco_nv[set][c] = 0;
  endtask

  // one band-table or pump-table entry into a set; taken is 0 for any other name
  task automatic table_entry(input int set, input string name, input real value, output bit taken);
    bit ok;
    int a, b;
    taken = 1'b1;
    if (name == "cp_nt") begin cp_nt[set] = int'(value); return; end
    if (name == "cp_nv") begin cp_nv[set] = int'(value); return; end
    split_one(name, "cp_trim_", ok, a);
    if (ok && a >= 0 && a < NT_MAX) begin cp_trim[set][a] = value; return; end
    split_one(name, "cp_v_", ok, a);
    if (ok && a >= 0 && a < NP_MAX) begin cp_v[set][a] = value; return; end
    split_idx(name, "cp_up_", ok, a, b);
    if (ok && a >= 0 && a < NT_MAX && b >= 0 && b < NP_MAX) begin cp_up[set][a][b] = value; return; end
    split_idx(name, "cp_dn_", ok, a, b);
    if (ok && a >= 0 && a < NT_MAX && b >= 0 && b < NP_MAX) begin cp_dn[set][a][b] = value; return; end
    split_one(name, "vco_nv_", ok, a);
    if (ok && a >= 0 && a < 16) begin vco_nv[set][a] = int'(value); return; end
    split_idx(name, "vco_v_", ok, a, b);
    if (ok && a >= 0 && a < 16 && b >= 0 && b < NV_MAX) begin vco_v[set][a][b] = value; return; end
    split_idx(name, "vco_f_", ok, a, b);
    if (ok && a >= 0 && a < 16 && b >= 0 && b < NV_MAX) begin vco_f[set][a][b] = value; return; end
    taken = 1'b0;
  endtask

  task automatic check_tables(input int set);
    if (cp_nt[set] < 1 || cp_nt[set] > NT_MAX || cp_nv[set] < 2 || cp_nv[set] > NP_MAX)
      bad_param("pump table size");
    for (int k = 1; k < cp_nt[set] && k < NT_MAX; k++)
      if (cp_trim[set][k] <= cp_trim[set][k - 1]) bad_param("pump trims not rising");
    for (int k = 1; k < cp_nv[set] && k < NP_MAX; k++)
      if (cp_v[set][k] <= cp_v[set][k - 1]) bad_param("pump voltages not rising");
    for (int c = 0; c < 16; c++) begin
      if (vco_nv[set][c] < 1 || vco_nv[set][c] > NV_MAX) bad_param($sformatf("band %0d table size", c));
      else
        for (int k = 1; k < vco_nv[set][c]; k++)
          if (vco_v[set][c][k] <= vco_v[set][c][k - 1]) bad_param($sformatf("band %0d voltages not rising", c));
    end
  endtask

  // the next 'name value' line of a parameter file; got is 0 at its end
  task automatic next_entry(input int fd, output string name, output real value, output bit got);
    string line;
    int n;
    got = 1'b0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      name = "";
      n = $sscanf(line, "%s %f", name, value);
      if (n < 1 || name.len() == 0 || name[0] == "#") continue;
      if (n != 2) begin
        bad_param({"no value: ", line});
        continue;
      end
      got = 1'b1;
      return;
    end
  endtask

  task automatic load_params();
    string fname, name;
    real value;
    int fd;
    bit got, taken;

    vdd = 0.0; f_ref = 0.0; t_rst = -1.0;
    cp_offset = 0.0; cp_offset_read = 1'b0;
    r_lpf = 0.0; c1_lpf = 0.0; c2_lpf = 0.0;
    pre_lo_v = -1.0; pre_hi_v = -1.0; pre_r = 0.0; vmon_lo_v = -1.0; vmon_hi_v = -1.0;
    vco_pole_hz = 0.0; vco_delay = -1.0; t_ring_start = -1.0; t_bias_start = -1.0; t_div = -1.0;
    vco_pn_hz = 0.0; cp_in_a2hz = 0.0; noise_seed = 1;
    clear_tables(0);

    if (!$value$plusargs("model_params=%s", fname))
      $fatal(1, "liftring_model: no +model_params=FILE");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "liftring_model: cannot open %s", fname);
    n_read = 0;
    forever begin
      next_entry(fd, name, value, got);
      if (!got) break;
      n_read++;
      if (name == "vdd")                    vdd = value;
      else if (name == "f_ref")             f_ref = value;
      else if (name == "t_rst")             t_rst = value;
      else if (name == "cp_offset")         begin cp_offset = value; cp_offset_read = 1'b1; end
      else if (name == "r_lpf")             r_lpf = value;
      else if (name == "c1_lpf")            c1_lpf = value;
      else if (name == "c2_lpf")            c2_lpf = value;
      else if (name == "pre_lo_v")          pre_lo_v = value;
      else if (name == "pre_hi_v")          pre_hi_v = value;
      else if (name == "pre_r")             pre_r = value;
      else if (name == "vmon_lo_v")         vmon_lo_v = value;
      else if (name == "vmon_hi_v")         vmon_hi_v = value;
      else if (name == "vco_pole_hz")       vco_pole_hz = value;
      else if (name == "vco_delay")         vco_delay = value;
      else if (name == "t_ring_start")      t_ring_start = value;
      else if (name == "t_bias_start")      t_bias_start = value;
      else if (name == "t_div")             t_div = value;
      else if (name == "vco_pn_hz")         vco_pn_hz = value;
      else if (name == "cp_in_a2hz")        cp_in_a2hz = value;
      else if (name == "noise_seed")        noise_seed = int'(value);
      else begin
        table_entry(0, name, value, taken);
        if (!taken) bad_param({"unknown name ", name});
      end
    end
    $fclose(fd);

    // every value present and sane
    if (vdd <= 0.0)                     bad_param("vdd missing");
    if (f_ref <= 0.0)                   bad_param("f_ref missing");
    if (t_rst < 0.0)                    bad_param("t_rst missing");
    if (!cp_offset_read)                bad_param("cp_offset missing");
    if (cp_offset > 0.5 * t_rst || cp_offset < -0.5 * t_rst) bad_param("cp_offset beyond half the reset pulse");
    if (r_lpf <= 0.0 || c1_lpf <= 0.0 || c2_lpf <= 0.0) bad_param("filter missing");
    if (pre_lo_v < 0.0 || pre_hi_v < 0.0 || pre_r <= 0.0) bad_param("preset missing");
    if (vmon_lo_v < 0.0 || vmon_hi_v < 0.0) bad_param("monitor thresholds missing");
    if (vco_pole_hz <= 0.0 || vco_delay < 0.0) bad_param("control path missing");
    if (t_ring_start < 0.0 || t_bias_start < 0.0) bad_param("start-up missing");
    if (t_div < 0.0)                    bad_param("divider delay missing");
    if (vco_pn_hz < 0.0 || cp_in_a2hz < 0.0) bad_param("negative noise");
    if (noise_seed <= 0)                bad_param("noise seed must be positive");
    check_tables(0);
    if (assert_failures != 0)
      $fatal(1, "liftring_model: %0d faults in %s", assert_failures, fname);
    rng_state = noise_seed;
    $display("liftring_model: %0d parameters from %s", n_read, fname);
    if (vco_pn_hz > 0.0 || cp_in_a2hz > 0.0)
      $display("liftring_model: noise on, ring %g cycles^2/s, pump %g A^2/Hz, seed %0d",
               vco_pn_hz, cp_in_a2hz, noise_seed);
  endtask

  // the other temperature end's band and pump tables (+model_drift=FILE), nothing else
  task automatic load_drift();
    string fname, name;
    real value;
    int fd, count;
    bit got, taken;
    drift_loaded = 1'b0;
    drift_t0 = -1.0;
    drift_len = 0.0;
    clear_tables(1);
    if (!$value$plusargs("model_drift=%s", fname)) return;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "liftring_model: cannot open %s", fname);
    count = 0;
    forever begin
      next_entry(fd, name, value, got);
      if (!got) break;
      count++;
      table_entry(1, name, value, taken);
      if (!taken) bad_param({"not a band or pump table entry: ", name});
    end
    $fclose(fd);
    check_tables(1);
    if (cp_nt[1] != cp_nt[0]) bad_param("the drift's pump table has other trims");
    for (int k = 0; k < cp_nt[0] && k < NT_MAX; k++)
      if (cp_trim[1][k] != cp_trim[0][k]) bad_param("the drift's pump table has other trims");
    if (assert_failures != 0)
      $fatal(1, "liftring_model: %0d faults in %s", assert_failures, fname);
    drift_loaded = 1'b1;
    $display("liftring_model: drift tables, %0d entries from %s", count, fname);
  endtask

  // Called by a testbench: the tables move to set 1 over len seconds from now, at a
  // step of h. A coarser step serves the long move, because every pump edge is an event
  // of its own and the ring's phase is integrated exactly for a linear frequency.
  task automatic drift_begin(input real len, input real h);
    if (!drift_loaded) $fatal(1, "liftring_model: drift_begin with no +model_drift tables");
    if (!(len > 0.0) || !(h > 0.0)) $fatal(1, "liftring_model: drift_begin(%g, %g)", len, h);
    advance(now());
    drift_t0 = now();
    drift_len = len;
    h_max = h;
  endtask

  // ==========================================================================
  //  Tables
  // ==========================================================================
  // share of the move done at time t
  function automatic real drift_share(input real t);
    if (drift_t0 < 0.0 || t <= drift_t0) return 0.0;
    if (t >= drift_t0 + drift_len) return 1.0;
    return (t - drift_t0) / drift_len;
  endfunction

  // VCO frequency, piecewise linear in vctrl, held flat past the table's ends
  function automatic real table_freq(input int set, input int code, input real v);
    int n, k;
    real x;
    n = vco_nv[set][code];
    if (v <= vco_v[set][code][0]) return vco_f[set][code][0];
    if (v >= vco_v[set][code][n - 1]) return vco_f[set][code][n - 1];
    k = 0;
    while (k < n - 2 && v > vco_v[set][code][k + 1]) k++;
    x = (v - vco_v[set][code][k]) / (vco_v[set][code][k + 1] - vco_v[set][code][k]);
    return vco_f[set][code][k] + x * (vco_f[set][code][k + 1] - vco_f[set][code][k]);
  endfunction

  // pump current (dir 1: UP, 0: DN), bilinear in trim and vctrl
  function automatic real pump_row(input int set, input int dir, input int kt, input real v);
    int k, n;
    real x, a, b;
    n = cp_nv[set];
    if (v <= cp_v[set][0]) return dir ? cp_up[set][kt][0] : cp_dn[set][kt][0];
    if (v >= cp_v[set][n - 1]) return dir ? cp_up[set][kt][n - 1] : cp_dn[set][kt][n - 1];
    k = 0;
    while (k < n - 2 && v > cp_v[set][k + 1]) k++;
    x = (v - cp_v[set][k]) / (cp_v[set][k + 1] - cp_v[set][k]);
    a = dir ? cp_up[set][kt][k] : cp_dn[set][kt][k];
    b = dir ? cp_up[set][kt][k + 1] : cp_dn[set][kt][k + 1];
    return a + x * (b - a);
  endfunction

  function automatic real table_pump(input int set, input int dir, input int code, input real v);
    int k;
    real t, x;
    t = code;
    if (cp_nt[set] == 1) return pump_row(set, dir, 0, v) * (8.0 + t) / (8.0 + cp_trim[set][0]);
    k = 0;
    while (k < cp_nt[set] - 2 && t > cp_trim[set][k + 1]) k++;
    x = (t - cp_trim[set][k]) / (cp_trim[set][k + 1] - cp_trim[set][k]);
    return pump_row(set, dir, k, v) + x * (pump_row(set, dir, k + 1, v) - pump_row(set, dir, k, v));
  endfunction

  // A band measured at one level only (the search's) serves only the search, while the
  // preset holds that level. Used with the loop closed or in the gain count, it would
  // be read flat away from its level, so the run stops there.
  function automatic bit one_level(input int code);
    return vco_nv[0][code] == 1 || (drift_share(t_last) > 0.0 && vco_nv[1][code] == 1);
  endfunction

  task automatic check_level();
    int set;
    set = vco_nv[0][band] == 1 ? 0 : 1;
    $display("run offlevel band:%0d set:%0d hold:%0d hsel:%0d vctrl:%.6e level:%.6e", band, set,
             hold === 1'b1, hsel === 1'b1, v_eff, vco_v[set][band][0]);
    $fatal(1, "liftring_model: band %0d, measured at %.4f V only, used at %.4f V", band,
           vco_v[set][band][0], v_eff);
  endtask

  // the tables as the temperature has moved them by time t_last
  function automatic real vco_freq(input int code, input real v);
    real w;
    w = drift_share(t_last);
    if (w == 0.0) return table_freq(0, code, v);
    return (1.0 - w) * table_freq(0, code, v) + w * table_freq(1, code, v);
  endfunction

  function automatic real pump_current(input int dir, input int code, input real v);
    real w;
    w = drift_share(t_last);
    if (w == 0.0) return table_pump(0, dir, code, v);
    return (1.0 - w) * table_pump(0, dir, code, v) + w * table_pump(1, dir, code, v);
  endfunction

  // control voltage as the ring saw it vco_delay ago
  function automatic real delayed_v(input real t);
    int k, j;
    real tt;
    tt = t - vco_delay;
    k = (hist_k + HIST - 1) % HIST;
    for (int i = 0; i < HIST - 1; i++) begin
      j = (k + HIST - 1) % HIST;
      if (hist_t[j] <= tt)
        return hist_v[j] + (hist_v[k] - hist_v[j]) * (tt - hist_t[j]) /
               ((hist_t[k] - hist_t[j]) > 0.0 ? (hist_t[k] - hist_t[j]) : 1.0e-15);
      k = j;
    end
    return hist_v[k];
  endfunction

  // open-loop gain magnitude at f: pump, filter impedance, ring gain over N
  function automatic real loop_gain(input real icp, input real kv, input int n, input real f);
    real w, cs, zr, zi, a, b, c, d;
    w = 2.0 * 3.141592653589793 * f;
    cs = c1_lpf * c2_lpf / (c1_lpf + c2_lpf);
    // Z = (1 + jwRC1) / (jw (C1+C2) (1 + jwRCs))
    a = 1.0;                  b = w * r_lpf * c1_lpf;
    c = -w * w * (c1_lpf + c2_lpf) * r_lpf * cs;
    d = w * (c1_lpf + c2_lpf);
    zr = (a * c + b * d) / (c * c + d * d);
    zi = (b * c - a * d) / (c * c + d * d);
    return icp * kv / (n * w) * $sqrt(zr * zr + zi * zi);
  endfunction

  // unity-gain frequency by bisection on a log scale, 0.1 to 1000 MHz
  function automatic real unity_gain(input real icp, input real kv, input int n);
    real lo, hi, mid;
    lo = 1.0e5;
    hi = 1.0e9;
    for (int i = 0; i < 60; i++) begin
      mid = $sqrt(lo * hi);
      if (loop_gain(icp, kv, n, mid) > 1.0) lo = mid; else hi = mid;
    end
    return $sqrt(lo * hi);
  endfunction

  // the band's gain across the preset's two levels, as the sequencer measures it
  task automatic band_estimate(input int code, input int n);
    real kv, vm;
    fc_band = code;
    fc_n = n;
    // no gain in a band of one level: the widest range, so that no cal_fail there is excused
    if (one_level(code)) begin
      fc_trim_min = 0.0;
      fc_trim_max = 1.0e12;
      return;
    end
    kv = (vco_freq(code, pre_hi_v) - vco_freq(code, pre_lo_v)) / (pre_hi_v - pre_lo_v);
    vm = 0.5 * vdd;
    fc_trim_min = unity_gain(0.5 * (pump_current(1, 0, vm) + pump_current(0, 0, vm)), kv, n);
    fc_trim_max = unity_gain(0.5 * (pump_current(1, 31, vm) + pump_current(0, 31, vm)), kv, n);
  endtask

  // ==========================================================================
  //  Start: cold, or from a given state for the loop's agreement run
  // ==========================================================================
  task automatic start_state();
    real v0, first_fb, f0;
    vctrl = 0.0;
    v_c1 = 0.0;
    alone = 1'b0;
    if ($value$plusargs("model_vctrl0=%f", v0)) begin
      alone = 1'b1;
      vctrl = v0;
      v_c1 = v0;
      void'($value$plusargs("model_vc10=%f", v_c1));
      ring_on = 1'b1;
      bias_on = 1'b1;
      t_release = 0.0;
      f0 = vco_freq(band, vctrl);
      // place fb's first edge: ring phase so that the count ends t_div before it
      if ($value$plusargs("model_fb_first=%f", first_fb))
        phase = n_div - (first_fb - t_div) * f0;
    end
    v_eff = vctrl;
    for (int i = 0; i < HIST; i++) begin
      hist_t[i] = -1.0e-9 + i * 1.0e-12;
      hist_v[i] = vctrl;
    end
    f_vco = ring_on ? vco_freq(band, v_eff) : 0.0;
  endtask

  // ==========================================================================
  //  The loop, in its order: PFD and pump, filter and preset, VCO, divider
  // ==========================================================================
  real fb_cross = -1.0;                // a count ended in the last advance, s (negative: none)
  event fb_sched;

  task automatic step(input real h);
    real g, gp, vp, i_net, a11, a12, a22, b1, b2, det, vn, v1n, f_new, ph_new, frac;
    real tp;

    // pump: the sources copy the ring's current, trimmed
    i_up = 0.0;
    i_dn = 0.0;
    if (pump_en && bias_on) begin
      if (up && !up_stop) i_up = pump_current(1, trim, vctrl);
      if (dn && !dn_stop) i_dn = pump_current(0, trim, vctrl);
    end
    i_net = i_up - i_dn;

    // preset through its source resistance while hold = 1
    gp = (hold === 1'b1) ? 1.0 / pre_r : 0.0;
    vp = hsel ? pre_hi_v : pre_lo_v;

    // R in series with C1, C2 across: trapezoidal step
    g = 1.0 / r_lpf;
    a11 = c2_lpf / h + 0.5 * (gp + g);
    a12 = -0.5 * g;
    a22 = c1_lpf / h + 0.5 * g;
    b1 = c2_lpf / h * vctrl + i_net + gp * vp - 0.5 * ((gp + g) * vctrl - g * v_c1);
    b2 = c1_lpf / h * v_c1 + 0.5 * g * (vctrl - v_c1);
    det = a11 * a22 - a12 * a12;
    vn = (b1 * a22 - a12 * b2) / det;
    v1n = (a11 * b2 - a12 * b1) / det;
    vctrl = vn < 0.0 ? 0.0 : (vn > vdd ? vdd : vn);
    v_c1 = v1n;

    hist_t[hist_k] = t_last + h;
    hist_v[hist_k] = vctrl;
    hist_k = (hist_k + 1) % HIST;

    // control path: pure delay, then one pole
    tp = 1.0 / (2.0 * 3.141592653589793 * vco_pole_hz);
    v_eff = v_eff + (delayed_v(t_last + h) - v_eff) * (1.0 - $exp(-h / tp));

    // ring and counter: the count ends where the integrated phase reaches N
    if (ring_on && (hold !== 1'b1 || hsel === 1'b1) && one_level(band)) check_level();
    f_new = ring_on ? vco_freq(band, v_eff) : 0.0;
    ph_new = phase + 0.5 * (f_vco + f_new) * h;
    if (rst_n && ph_new >= n_div) begin
      frac = (n_div - phase) / (ph_new - phase);
      fb_cross = t_last + frac * h;
      ph_new = ph_new - n_div;
      n_div = 2 * (7 + m_sel);
    end
    if (!rst_n) begin
      ph_new = 0.0;
      n_div = 2 * (7 + m_sel);
    end
    phase = ph_new;
    f_vco = f_new;

    if (band != fc_band || 2 * (7 + m_sel) != fc_n) band_estimate(band, 2 * (7 + m_sel));

    vmon_lo = rst_n && (vctrl < vmon_lo_v);
    vmon_hi = rst_n && (vctrl > vmon_hi_v);
  endtask

  task automatic advance(input real t_new);
    real h;
    // an event rounded to the time unit may come a fraction of it after a later one
    while (t_new - t_last > 1.0e-18) begin
      h = t_new - t_last;
      if (h > h_max) h = h_max;
      step(h);
      t_last = t_last + h;
      if (!ring_on && rst_n && t_release >= 0.0 && t_last >= t_release + t_ring_start)
        ring_on = 1'b1;
      if (!bias_on && rst_n && t_release >= 0.0 && t_last >= t_release + t_bias_start)
        bias_on = 1'b1;
      if (fb_cross >= 0.0) begin
        fb_due = fb_cross + t_div;
        fb_cross = -1.0;
        -> fb_sched;
      end
    end
  endtask

  function automatic real now();
    return $realtime * PS;
  endfunction

  // With a coarse step, the wait ends short of the count's end and fine steps cross it,
  // so that the fb edge, t_div after the crossing, is never due in the past.
  function automatic real next_wait();
    real t_count;
    if (h_max <= H_FINE || f_vco <= 0.0) return h_max;
    t_count = (n_div - phase) / f_vco;
    if (t_count - H_FINE >= h_max) return h_max;
    return (t_count > 2.0 * H_FINE) ? t_count - H_FINE : H_FINE;
  endfunction

  // time step
  always begin
    #(next_wait() / PS);
    advance(now());
  end

  // reset: the ring, its bias and the counter stop; the filter keeps its charge
  always @(rst_n) begin
    advance(now());
    if (rst_n) begin
      t_release = now();
    end else begin
      ring_on = alone;
      bias_on = alone;
      t_release = -1.0;
    end
  end

  // ==========================================================================
  //  Noise: a Gaussian draw a reference cycle, xorshift32 and Box-Muller
  // ==========================================================================
  task automatic uniform(output real u);
    rng_state = rng_state ^ (rng_state << 13);
    rng_state = rng_state ^ (rng_state >> 17);
    rng_state = rng_state ^ (rng_state << 5);
    u = (real'(int'(rng_state >> 8)) + 0.5) / 16777216.0;
  endtask

  task automatic gauss(output real g);
    real u1, u2;
    uniform(u1);
    uniform(u2);
    g = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
  endtask

  // The ring's phase takes its diffusion over one reference period, and the C2 node the
  // pump's noise charge over it (white PSD S: variance S/2 x T).
  task automatic add_noise();
    real g;
    if (ring_on && vco_pn_hz > 0.0) begin
      gauss(g);
      phase = phase + g * $sqrt(vco_pn_hz / f_ref);
    end
    if (pump_en && bias_on && cp_in_a2hz > 0.0) begin
      gauss(g);
      vctrl = vctrl + g * $sqrt(0.5 * cp_in_a2hz / f_ref) / c2_lpf;
    end
  endtask

  // ==========================================================================
  //  PFD: tristate, both sources on for the reset pulse
  // ==========================================================================
  event rst_sched;
  bit   resetting;

  initial resetting = 1'b0;

  // Delays are rounded to whole time units in one simulator, so every event keeps its exact
  // time in a real and the state is advanced to that time, not to $realtime.
  real rst_due;

  always @(posedge ref_clk) begin
    real t;
    t = now();
    advance(t);
    add_noise();
    // up still high from the last reference edge: a slip or a lost fb
    if (up && !resetting) up_stop = 1'b1;
    fb_at_ref_rise = fb_clk;
    if (!resetting && pump_en) up = 1'b1;
    if (up && dn && !resetting) begin
      resetting = 1'b1;
      rst_due = t + t_rst;
      -> rst_sched;
    end
    // phase error: fb's edge within half a period before, or the next one
    if (t_fb_last >= 0.0 && t - t_fb_last < 0.5 / f_ref) begin
      pe = t_fb_last - t;
      pe_time = t;
      pe_count++;
      ref_waiting = 1'b0;
    end else begin
      ref_waiting = 1'b1;
    end
    t_ref_last = t;
  end

  // no fb edge in the reference's high half while up is on
  always @(negedge ref_clk)
    if (up && !up_stop && !resetting && !fb_clk && !fb_at_ref_rise) begin
      advance(now());
      up_stop = 1'b1;
    end

  // pump_en = 0 holds both flip-flops reset, as in the transistor PFD, so the first
  // comparison after the loop closes pairs the first edges that follow the enable.
  always @(negedge pump_en) begin
    advance(now());
    up = 1'b0;
    dn = 1'b0;
    up_stop = 1'b0;
    dn_stop = 1'b0;
  end

  // The pump's timing offset: the source that must gain charge is released |cp_offset|
  // after the other, so each comparison's charge follows (error - cp_offset).
  always @(rst_sched) begin
    real t_late;
    #((rst_due - now()) / PS);
    advance(rst_due);
    if (cp_offset < 0.0) dn = 1'b0;
    else                 up = 1'b0;
    // a delay rounded to the time unit may already have passed t_late: never wait back
    if (cp_offset != 0.0) begin
      t_late = rst_due + (cp_offset < 0.0 ? -cp_offset : cp_offset);
      if (t_late > now()) #((t_late - now()) / PS);
      advance(t_late);
    end
    up = 1'b0;
    dn = 1'b0;
    up_stop = 1'b0;
    dn_stop = 1'b0;
    resetting = 1'b0;
  end

  // fb: rises t_div after the count ends, falls half an fb period later
  always @(fb_sched) begin
    real t;
    t = fb_due;
    #((t - now()) / PS);
    advance(t);
    fb_clk = 1'b1;
    t_fb_last = t;
    if (dn && !resetting) dn_stop = 1'b1;
    ref_at_fb_rise = ref_clk;
    if (!resetting && pump_en) dn = 1'b1;
    if (up && dn && !resetting) begin
      resetting = 1'b1;
      rst_due = t + t_rst;
      -> rst_sched;
    end
    if (ref_waiting && t_ref_last >= 0.0 && t - t_ref_last < 0.5 / f_ref) begin
      pe = t - t_ref_last;
      pe_time = t_ref_last;
      pe_count++;
    end
    ref_waiting = 1'b0;
    fb_fall_due = t + (f_vco > 0.0 ? 0.5 * n_div / f_vco : 0.5 / f_ref);
    #((fb_fall_due - now()) / PS);
    fb_clk = 1'b0;
    // no reference edge in fb's high half while dn is on
    if (dn && !dn_stop && !resetting && !ref_clk && !ref_at_fb_rise) begin
      advance(fb_fall_due);
      dn_stop = 1'b1;
    end
  end

endmodule
