// ============================================================================
//  tb_logic.sv : control logic in the loop around the model
// ============================================================================
`timescale 1ps/1fs

`ifndef PLL_CTRL
 `define PLL_CTRL dut.u_ctrl
`endif
`ifndef PLL_MODEL
 `define PLL_MODEL dut.u_model
`endif

module tb_logic;

  localparam real T_REF     = 4000.0;    // ps
  localparam real LOCK_MAX  = 3.0e6;     // ps from the release of reset
  localparam real RULE      = 7.094;     // (8 + trim) e of the trim rule (308/256)
  localparam real I_RATIO   = 1.4038;    // preset levels' current ratio
  localparam real RULE_TOL  = 0.06;      // f_c error allowed to the trim

  // ---------------------------------------------------------------------------
  // Device
  // ---------------------------------------------------------------------------
  logic       ref_clk = 1'b0;
  logic       rst_n   = 1'b1;     // so the first restart is an edge in two-state simulators
  logic       psel    = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite  = 1'b0;
  logic [3:0] paddr   = '0;
  logic [7:0] pwdata  = '0;
  logic [7:0] prdata;
  logic       pready, pslverr;
  logic       lock, lol_irq, cal_done, cal_fail;

  liftring_pll dut (.*);

  // The reference keeps its grid through a gap: edges return in phase.
  bit ref_run = 1;

  always #(T_REF / 2.0) if (ref_run) ref_clk = ~ref_clk;

  string corner = "tt";
  string group  = "cold";

  // ---------------------------------------------------------------------------
  // fb stimulus, forced on the logic's fb input when a case asks for it
  // ---------------------------------------------------------------------------
  // Modes: FOLLOW runs at ratio_lo or ratio_hi times f_ref by hsel, BANDS at
  // band_ratio of the band driven, ALIGNED copies ref delayed by fb_delay with
  // alternate edges moved by +-jitter, STOPPED holds fb low.
  typedef enum int {FOLLOW, BANDS, ALIGNED, STOPPED} stim_t;

  stim_t stim_mode  = STOPPED;
  real   ratio_lo   = 1.0;
  real   ratio_hi   = 1.0;
  real   band_ratio [16];
  real   fb_delay   = 300.0;
  real   jitter     = 0.0;
  int    skip_next  = 0;
  int    aligned_n  = 0;
  int    gap_a      = -1;
  int    gap_b      = -1;
  logic  stim_fb    = 1'b0;

  initial begin : stimulus
    real period;
    bit  flip;
    flip = 0;
    forever begin
      case (stim_mode)
        STOPPED: begin
          stim_fb = 1'b0;
          @(posedge ref_clk);
        end
        ALIGNED: begin
          @(posedge ref_clk);
          flip = !flip;
          aligned_n++;
          if (skip_next > 0 || aligned_n == gap_a || aligned_n == gap_b) begin
            if (skip_next > 0) skip_next--;
          end else begin
            #(fb_delay + (flip ? jitter : -jitter)) stim_fb = 1'b1;
            #(T_REF * 0.45) stim_fb = 1'b0;
          end
        end
        default: begin
          period = T_REF / (stim_mode == BANDS ? band_ratio[`PLL_CTRL.band]
                                               : (`PLL_CTRL.hsel ? ratio_hi : ratio_lo));
          stim_fb = 1'b1;
          #(period * 0.45);
          stim_fb = 1'b0;
          #(period * 0.55);
        end
      endcase
    end
  end

  // Forces act on the nets between the model and the logic, so the model's
  // checker sees what the logic sees. With fb forced, vmon is forced too (to
  // vmon_lo_value, vmon_hi_value): the model's own loop no longer matches fb.
  logic vmon_lo_value = 1'b0;
  logic vmon_hi_value = 1'b0;

  task automatic force_fb(input stim_t mode);
    stim_mode = mode;
    forced    = 1;
    force dut.fb_clk  = stim_fb;
    force dut.vmon_lo = vmon_lo_value;
    force dut.vmon_hi = vmon_hi_value;
  endtask

  task automatic force_vmon(input logic lo, input logic hi);
    vmon_lo_value = lo;
    vmon_hi_value = hi;
    forced        = 1;
    force dut.vmon_lo = vmon_lo_value;
    force dut.vmon_hi = vmon_hi_value;
  endtask

  task automatic release_all();
    release dut.fb_clk;
    release dut.vmon_lo;
    release dut.vmon_hi;
    stim_mode     = STOPPED;
    vmon_lo_value = 1'b0;
    vmon_hi_value = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // APB
  // ---------------------------------------------------------------------------
  logic last_err;

  // Registers as the map describes them, to tell which writes must start a
  // calibration. Every write is then watched for WATCH cycles: hold and busy
  // rise after one that changes what the loop runs with, and no other moves
  // them.
  localparam int WATCH = 20;

  logic [4:0] shadow_n;
  logic [2:0] shadow_ctrl;
  logic [3:0] shadow_band;
  logic [4:0] shadow_trim;
  int         watchers     = 0;
  int         write_errors = 0;
  int         generation   = 0;
  int         writes       = 0;

  task automatic shadow_reset();
    shadow_n = 5'd16; shadow_ctrl = 3'b000; shadow_band = 4'd8; shadow_trim = 5'd8;
  endtask

  function automatic bit shadow_write(input logic [3:0] addr, input logic [7:0] data);
    bit changes;
    changes = 0;
    case (addr)
      4'h0: if (!data[0] && data >= 8'd14 && data <= 8'd20) begin
              changes  = data[4:0] != shadow_n;
              shadow_n = data[4:0];
            end
      4'h1: begin
              changes     = data[2:1] != shadow_ctrl[2:1];
              shadow_ctrl = data[2:0];
            end
      4'h2: begin
              changes     = shadow_ctrl[1] && data[3:0] != shadow_band;
              shadow_band = data[3:0];
            end
      4'h3: begin
              changes     = shadow_ctrl[2] && data[4:0] != shadow_trim;
              shadow_trim = data[4:0];
            end
      default: ;
    endcase
    return changes;
  endfunction

  task automatic watch_write(input bit recal, input logic [3:0] addr, input logic [7:0] data);
    int  born, mine;
    bit  hold_at, busy_at, hold_rose, busy_rose, hold_seen, busy_seen;
    born    = generation;
    writes++;
    mine    = writes;
    hold_at = `PLL_CTRL.hold;
    busy_at = `PLL_CTRL.busy;
    hold_rose = 0; busy_rose = 0; hold_seen = 0; busy_seen = 0;
    watchers++;
    // a later write takes over the watch
    for (int k = 0; k < WATCH && born == generation && mine == writes; k++) begin
      @(negedge ref_clk);
      if (born != generation || mine != writes) break;
      if (`PLL_CTRL.hold && !hold_at) hold_rose = 1;
      if (`PLL_CTRL.busy && !busy_at) busy_rose = 1;
      if (`PLL_CTRL.hold) hold_seen = 1;
      if (`PLL_CTRL.busy) busy_seen = 1;
    end
    if (born == generation) begin
      if (recal && !(hold_seen && busy_seen)) begin
        write_errors++;
        $display("  miss: write %02x to %0h: no calibration within %0d cycles", data, addr, WATCH);
      end
      if (!recal && (hold_rose || busy_rose)) begin
        write_errors++;
        $display("  miss: write %02x to %0h: hold %0b busy %0b rose within %0d cycles",
                 data, addr, hold_rose, busy_rose, WATCH);
      end
    end
    watchers--;
  endtask

  task automatic apb_write(input logic [3:0] addr, input logic [7:0] data);
    bit recal;
    @(negedge ref_clk);
    psel = 1; pwrite = 1; paddr = addr; pwdata = data; penable = 0;
    @(negedge ref_clk);
    penable = 1;
    @(posedge ref_clk);
    last_err = pslverr;
    recal = shadow_write(addr, data);
    fork
      watch_write(recal, addr, data);
    join_none
    @(negedge ref_clk);
    psel = 0; penable = 0; pwrite = 0;
  endtask

  task automatic apb_read(input logic [3:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    psel = 1; pwrite = 0; paddr = addr; penable = 0;
    @(negedge ref_clk);
    penable = 1;
    @(posedge ref_clk);
    data = prdata;
    @(negedge ref_clk);
    psel = 0; penable = 0;
  endtask

  // ---------------------------------------------------------------------------
  // Verdicts
  // ---------------------------------------------------------------------------
  int    failures = 0;
  int    cases    = 0;
  int    case_errors;
  int    monitor_errors = 0;
  int    enable_errors  = 0;
  int    monitor_start;
  int    enable_start;
  int    judge_errors = 0;
  int    judge_start;
  int    write_start;
  int    asserts_start;
  bit    forced;
  string case_name;

  task automatic begin_case(input string name);
    case_name     = name;
    case_errors   = 0;
    monitor_start = monitor_errors;
    enable_start  = enable_errors;
    judge_start   = judge_errors;
    write_start   = write_errors;
    asserts_start = dut.assert_failures;
    forced        = 0;
    $display("case %s", name);
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_errors++;
      $display("  miss: %s", what);
    end
  endtask

  task automatic note(input string what);
    $display("  %s", what);
  endtask

  task automatic end_case();
    while (watchers > 0) @(negedge ref_clk);
    check(write_errors == write_start,
          $sformatf("%0d writes moved hold or busy against the register map", write_errors - write_start));
    check(judge_errors == judge_start,
          $sformatf("%0d rises of lock outside the lock definition", judge_errors - judge_start));
    check(monitor_errors == monitor_start,
          $sformatf("%0d lock-rule mismatches", monitor_errors - monitor_start));
    check(enable_errors == enable_start,
          $sformatf("pump_en moved %0d times off ref's falling edge", enable_errors - enable_start));
    // A case that forces fb or vmon on the logic's side leaves the model's loop
    // running on its own, so the model's checker no longer describes it.
    if (!forced)
      check(dut.assert_failures == asserts_start,
            $sformatf("%0d model assertions failed", dut.assert_failures - asserts_start));
    else if (dut.assert_failures != asserts_start)
      note($sformatf("%0d model assertions failed with fb or vmon forced (not judged)",
                     dut.assert_failures - asserts_start));
    cases++;
    if (case_errors == 0) begin
      $display("verdict %s pass", case_name);
    end else begin
      failures++;
      $display("verdict %s FAIL (%0d)", case_name, case_errors);
    end

    // reset before the forces go, so no state of a forced case meets the
    // model's checker in the next
    generation++;
    ref_run = 1;
    rst_n = 1'bx;
    #(1.0) rst_n = 1'b0;
    release_all();
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // ---------------------------------------------------------------------------
  // Lock-rule monitor
  // ---------------------------------------------------------------------------
  // Sampled between edges, so the values are those the next rising edge sees:
  // lock after 128 consecutive cycles of one fb edge inside the window, and
  // SETTLE cycles after a traverse (a flip of late with one fb edge that ends
  // a run begun at a slip or at the closure) unless a crossing more than BACK
  // cycles after it withdrew it; loss of lock from lock only.
  localparam int OPEN   = 3;
  localparam int SETTLE = 112;
  localparam int BACK   = 3;

  bit expect_lock  = 0;
  bit expect_lol   = 0;
  int clean_run    = 0;
  bit late_seen    = 0;
  bit run_origin   = 1;
  int settle_count = 0;
  int open_count   = 0;

  always @(negedge ref_clk) if (`PLL_CTRL.u_lockdet.rst_n !== 1'b1) begin
    late_seen    = 0;
    run_origin   = 1;
    settle_count = 0;
    open_count   = 0;
  end else if (rst_n === 1'b1) begin
    bit clean, enabled, pinned, flip, crossing, traverse, settled, fresh;

    if (`PLL_CTRL.lock !== expect_lock || `PLL_CTRL.u_lockdet.lol !== expect_lol) begin
      monitor_errors++;
      if (monitor_errors < 20)
        $display("  monitor: lock %b lol %b, expected %b %b at %0.1f ns", `PLL_CTRL.lock,
                 `PLL_CTRL.u_lockdet.lol, expect_lock, expect_lol, $realtime / 1000.0);
      expect_lock = `PLL_CTRL.lock;
    end
    if (cal_fail && lock) monitor_errors++;

    enabled  = `PLL_CTRL.u_lockdet.enable;
    flip     = `PLL_CTRL.late != late_seen;
    fresh    = open_count < OPEN;
    crossing = flip && `PLL_CTRL.rises == 3'd1 && !fresh;
    traverse = crossing && run_origin;
    settled  = settle_count == SETTLE && !traverse;
    clean    = `PLL_CTRL.rises == 3'd1 && !`PLL_CTRL.u_lockdet.lo_now && !`PLL_CTRL.u_lockdet.hi_now;
    pinned   = `PLL_CTRL.u_lockdet.pinned_lo || `PLL_CTRL.u_lockdet.pinned_hi;
    expect_lol = 0;
    if (!enabled) begin
      expect_lock = 0;
      clean_run   = 0;
    end else if (!expect_lock) begin
      if (!clean)               clean_run = 0;
      else if (clean_run < 128) clean_run++;
      if (clean_run == 128 && settled) expect_lock = 1;
    end else if (`PLL_CTRL.rises != 3'd1 || pinned) begin
      expect_lock = 0;
      expect_lol  = 1;
      clean_run   = 0;
    end

    // traverse state for the next edge
    late_seen = `PLL_CTRL.late;
    if (!enabled)   open_count = 0;
    else if (fresh) open_count++;
    if (!enabled || fresh) begin
      run_origin   = 1;
      settle_count = 0;
    end else begin
      if (flip) run_origin = !crossing;
      if (traverse)                              settle_count = 0;
      else if (crossing && settle_count >= BACK) settle_count = SETTLE;
      else if (settle_count < SETTLE)            settle_count++;
    end
  end

  // a lost reference clears lock between reference edges
  always @(posedge `PLL_CTRL.u_refloss.lost) begin
    expect_lock = 0;
    expect_lol  = 0;
    clean_run   = 0;
  end

  // ---------------------------------------------------------------------------
  // Every rise of lock against the lock definition
  // ---------------------------------------------------------------------------
  // Phase error of the latest fb rise to its nearest reference rise within
  // 100 ps, and the mean of the last 16 fb periods within 0.1% of ref's.
  real t_ref_rise = -1.0;
  real fb_rises [17];
  int  fb_rise_n = 0;
  real fb_pe     = 1.0e9;
  int  lock_rises = 0;

  always @(posedge ref_clk) t_ref_rise = $realtime;

  always @(posedge `PLL_CTRL.fb_clk) begin
    real d;
    for (int k = 16; k > 0; k--) fb_rises[k] = fb_rises[k - 1];
    fb_rises[0] = $realtime;
    fb_rise_n++;
    d = $realtime - t_ref_rise;
    if (t_ref_rise < 0.0 || !ref_run || d > 1.5 * T_REF) fb_pe = 1.0e9;
    else fb_pe = d > 0.5 * T_REF ? d - T_REF : d;
  end

  always @(posedge lock) if (rst_n === 1'b1) begin
    real mean;
    lock_rises++;
    mean = fb_rise_n > 16 ? (fb_rises[0] - fb_rises[16]) / 16.0 : 0.0;
    if (magnitude(fb_pe) > 100.0 || magnitude(mean / T_REF - 1.0) > 1.0e-3) begin
      judge_errors++;
      if (judge_errors < 20)
        $display("  judge: lock rose with phase error %0.1f ps, mean fb period %0.5f of ref at %0.1f ns",
                 fb_pe, mean / T_REF, $realtime / 1000.0);
    end
  end

  // ---------------------------------------------------------------------------
  // Pump enable on ref's falling edge only
  // ---------------------------------------------------------------------------
  // The lost-reference clear is the one exception: it acts without ref.
  always @(`PLL_CTRL.pump_en)
    if (rst_n === 1'b1 && ref_clk !== 1'b0 && !(`PLL_CTRL.pump_en === 1'b0 && `PLL_CTRL.u_refloss.lost))
      enable_errors++;

  // ---------------------------------------------------------------------------
  // Frequency seen by the model during the gain counts
  // ---------------------------------------------------------------------------
  real f_lo_sum, f_hi_sum;
  int  f_lo_n,   f_hi_n;

  always @(posedge ref_clk) begin
    if (`PLL_CTRL.u_trim.state == `PLL_CTRL.u_trim.COUNT_L) begin
      f_lo_sum += `PLL_MODEL.f_vco;
      f_lo_n++;
    end
    if (`PLL_CTRL.u_trim.state == `PLL_CTRL.u_trim.COUNT_H) begin
      f_hi_sum += `PLL_MODEL.f_vco;
      f_hi_n++;
    end
  end

  // ---------------------------------------------------------------------------
  // Band search trials: code and count of each, for the latest search
  // ---------------------------------------------------------------------------
  localparam int TRIALS = 4;

  int search_code  [TRIALS];
  int search_count [TRIALS];
  int search_steps = 0;
  int threshold    = 0;

  always @(posedge ref_clk) begin
    if (`PLL_CTRL.u_seq.search_start) search_steps = 0;
    if (`PLL_CTRL.u_band_sar.state == `PLL_CTRL.u_band_sar.COUNTING
        && int'(`PLL_CTRL.u_band_sar.timer) == `PLL_CTRL.u_band_sar.WINDOW - 1 && search_steps < TRIALS) begin
      search_code[search_steps]  = int'(`PLL_CTRL.u_band_sar.trial);
      search_count[search_steps] = int'(`PLL_CTRL.u_band_sar.sum_next);
      threshold                  = int'(`PLL_CTRL.u_band_sar.THRESHOLD);
      search_steps++;
    end
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  real t_release;

  // The level of an asynchronous reset acts only through its edge in
  // simulation, and fb does not run before the release: start from X.
  real release_phase = 1234.0;     // ps after a rising reference edge

  task automatic restart();
    rst_n = 1'bx;
    psel = 0; penable = 0; pwrite = 0;
    #(1.0) rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #(release_phase);
    f_lo_sum = 0.0; f_hi_sum = 0.0; f_lo_n = 0; f_hi_n = 0;
    expect_lock = 0; expect_lol = 0; clean_run = 0;
    shadow_reset();
    generation++;
    rst_n     = 1'b1;
    t_release = $realtime;
  endtask

  // power-up state: reset asserted, filter discharged
  task automatic discharge();
    rst_n = 1'bx;
    #(1.0) rst_n = 1'b0;
    `PLL_MODEL.start_state();
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  // once locked, lock must hold for 1 us with no loss
  task automatic hold_one_us();
    if (lock) begin
      cycles(250);
      check(lock && !lol_irq, "lock not held for 1 us, or lol");
    end
  endtask

  // wait for lock or a failure, at most limit cycles; the cycles waited
  task automatic wait_lock(input int limit, output int waited);
    waited = 0;
    while (!lock && !cal_fail && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
  endtask

  // mean fb period over n periods, in ref periods
  task automatic fb_period(input int n, output real ratio);
    real t0;
    @(posedge `PLL_CTRL.fb_clk);
    t0 = $realtime;
    repeat (n) @(posedge `PLL_CTRL.fb_clk);
    ratio = ($realtime - t0) / n / T_REF;
  endtask

  // cold start at N; lock time in us, or -1
  task automatic cold_start(input int n, output real lock_us);
    int waited;
    restart();
    if (n != 16) apb_write(4'h0, 8'(n));
    wait_lock(int'(2.0 * LOCK_MAX / T_REF), waited);
    lock_us = lock ? ($realtime - t_release) / 1.0e6 : -1.0;
  endtask

  int band_at [21];
  int trim_at [21];
  int clean_steps [21];
  int clean_code  [21][TRIALS];
  int clean_count [21][TRIALS];

  // ---------------------------------------------------------------------------
  // Cold starts at every N with the trim the rule computes (RL-5)
  // ---------------------------------------------------------------------------
  task automatic case_cold(input int n);
    real lock_us, pe_ps, period, e, fc;
    logic [7:0] status;

    begin_case($sformatf("cold_start_n%0d_%s", n, corner));
    cold_start(n, lock_us);
    pe_ps = `PLL_MODEL.pe * 1.0e12;
    check(lock, "no lock");
    check(!cal_fail, "cal_fail");
    check(lock_us > 0.0 && lock_us <= LOCK_MAX / 1.0e6, $sformatf("lock at %0.3f us", lock_us));
    check(magnitude(pe_ps) <= 100.0, $sformatf("phase error %0.1f ps at lock", pe_ps));
    if (lock) begin
      fb_period(64, period);
      check(magnitude(period - 1.0) <= 1.0e-3, $sformatf("fb period %0.5f of ref", period));
      cycles(250);
      check(lock && !lol_irq, "lock not held for 1 us, or lol");
    end
    check(`PLL_CTRL.m_sel == 2'(n / 2 - 7), "m_sel");
    if (lock) begin
      band_at[n] = `PLL_CTRL.band;
      trim_at[n] = `PLL_CTRL.trim;
      clean_steps[n] = search_steps;
      clean_code[n]  = search_code;
      clean_count[n] = search_count;
    end

    // RL-5: trim against the model's own gain between the preset levels
    e  = (f_lo_n > 0 && f_hi_n > 0) ? $ln((f_hi_sum / f_hi_n) / (f_lo_sum / f_lo_n)) / $ln(I_RATIO) : 0.0;
    fc = (8.0 + real'(`PLL_CTRL.trim)) * e / RULE;
    if (RULE / e - 8.0 >= 0.0 && RULE / e - 8.0 <= 31.0)
      check(magnitude(fc - 1.0) <= RULE_TOL,
            $sformatf("trim %0d for e %0.3f: f_c x%0.3f of the rule's", `PLL_CTRL.trim, e, fc));
    apb_read(4'h4, status);
    note($sformatf("N %0d band %0d trim %0d e %0.3f f_c x%0.3f lock %0.3f us pe %0.1f ps status %02x",
                   n, `PLL_CTRL.band, `PLL_CTRL.trim, e, fc, lock_us, pe_ps, status));

    // unity gain at the lock point by the model's own loop equation, for the
    // record only: the model's bandwidth rows judge it
    if (lock) begin
      real v, kv, icp;
      v   = `PLL_MODEL.vctrl;
      kv  = (`PLL_MODEL.vco_freq(`PLL_CTRL.band, v + 0.005) - `PLL_MODEL.vco_freq(`PLL_CTRL.band, v - 0.005)) / 0.01;
      icp = 0.5 * (`PLL_MODEL.pump_current(1, `PLL_CTRL.trim, v) + `PLL_MODEL.pump_current(0, `PLL_CTRL.trim, v));
      note($sformatf("vctrl %0.3f V, K_VCO %0.2f GHz/V, I_CP %0.1f uA: unity gain %0.2f MHz (model's equation)",
                     v, kv / 1.0e9, icp * 1.0e6, `PLL_MODEL.unity_gain(icp, kv, n) / 1.0e6));
    end
    end_case();
  endtask

  // second review, case 2: cold starts with reset released at four phases of ref
  task automatic case_phases();
    real phases [4] = '{300.0, 1700.0, 2900.0, 3700.0};
    real lock_us;
    begin_case($sformatf("cold_start_phases_%s", corner));
    foreach (phases[i]) begin
      release_phase = phases[i];
      cold_start(16, lock_us);
      check(lock && !cal_fail && !lol_irq && lock_us <= LOCK_MAX / 1.0e6,
            $sformatf("release %0.1f ns after ref: lock %b at %0.3f us, lol %b", phases[i] / 1000.0,
                      lock, lock_us, lol_irq));
      note($sformatf("release %0.1f ns after ref: band %0d trim %0d lock %0.3f us", phases[i] / 1000.0,
                     `PLL_CTRL.band, `PLL_CTRL.trim, lock_us));
    end
    release_phase = 1234.0;
    end_case();
  endtask


  // ---------------------------------------------------------------------------
  // Band after a restart (RR-3)
  // ---------------------------------------------------------------------------
  // A trial whose mean count lies within one count below the threshold reads
  // either side of it by fb's phase at the window start, so two searches at one
  // frequency may part there. They must then pick that trial's band and the one
  // below, from counts of exactly threshold - 1 and threshold. The reason is
  // empty when two searches agree or part by that rule.
  function automatic string search_rule(
      input int steps_a, input int code_a [TRIALS], input int count_a [TRIALS], input int band_a,
      input int steps_b, input int code_b [TRIALS], input int count_b [TRIALS], input int band_b,
      input int limit, output bit boundary);
    bit keep_a, keep_b;
    boundary = 0;
    if (steps_a != TRIALS || steps_b != TRIALS)
      return $sformatf("%0d and %0d trials recorded", steps_a, steps_b);
    for (int k = 0; k < TRIALS; k++) begin
      if (code_a[k] != code_b[k])
        return $sformatf("trial %0d on codes %0d and %0d", k + 1, code_a[k], code_b[k]);
      keep_a = count_a[k] < limit;
      keep_b = count_b[k] < limit;
      if (keep_a != keep_b) begin
        if (count_a[k] + count_b[k] != 2 * limit - 1)
          return $sformatf("code %0d parted on counts %0d and %0d of %0d", code_a[k], count_a[k],
                           count_b[k], limit);
        if (band_a != (keep_a ? code_a[k] : code_a[k] - 1) || band_b != (keep_b ? code_b[k] : code_b[k] - 1))
          return $sformatf("bands %0d and %0d after parting at code %0d", band_a, band_b, code_a[k]);
        boundary = 1;
        return "";
      end
    end
    if (band_a != band_b) return $sformatf("bands %0d and %0d from the same decisions", band_a, band_b);
    return "";
  endfunction

  function automatic string search_trace(input int code [TRIALS], input int count [TRIALS]);
    string text;
    text = "";
    for (int k = 0; k < TRIALS; k++) text = {text, $sformatf(" %0d:%0d", code[k], count[k])};
    return text;
  endfunction

  // the rule against known answers: the tt searches at N = 20, and each way to break it
  task automatic check_search_rule();
    int code_hi [TRIALS] = '{8, 12, 14, 13};
    int code_lo [TRIALS] = '{8, 12, 10, 11};
    int kept    [TRIALS] = '{50, 63, 73, 68};
    int dropped [TRIALS] = '{50, 64, 56, 59};
    int far     [TRIALS] = '{50, 65, 56, 59};
    bit boundary;
    string why;
    why = search_rule(TRIALS, code_hi, kept, 12, TRIALS, code_lo, dropped, 11, 64, boundary);
    check(why == "" && boundary, {"rule: 63 and 64 at code 12 refused: ", why});
    why = search_rule(TRIALS, code_lo, dropped, 11, TRIALS, code_hi, kept, 12, 64, boundary);
    check(why == "" && boundary, {"rule: the same, in the other order, refused: ", why});
    why = search_rule(TRIALS, code_hi, kept, 12, TRIALS, code_hi, kept, 12, 64, boundary);
    check(why == "" && !boundary, "rule: equal searches not taken as agreeing");
    why = search_rule(TRIALS, code_hi, kept, 12, TRIALS, code_lo, far, 11, 64, boundary);
    check(why != "", "rule: counts 63 and 65 accepted");
    why = search_rule(TRIALS, code_hi, kept, 12, TRIALS, code_lo, dropped, 10, 64, boundary);
    check(why != "", "rule: bands 12 and 10 accepted");
    why = search_rule(TRIALS, code_hi, kept, 11, TRIALS, code_lo, dropped, 12, 64, boundary);
    check(why != "", "rule: the kept trial's band given to the other search accepted");
    why = search_rule(TRIALS - 1, code_hi, kept, 12, TRIALS, code_lo, dropped, 11, 64, boundary);
    check(why != "", "rule: a search of three trials accepted");
  endtask

  // the trim against the model's own gain during the latest gain count (RL-5)
  task automatic check_trim_rule();
    real e, fc;
    e  = (f_lo_n > 0 && f_hi_n > 0) ? $ln((f_hi_sum / f_hi_n) / (f_lo_sum / f_lo_n)) / $ln(I_RATIO) : 0.0;
    fc = (8.0 + real'(`PLL_CTRL.trim)) * e / RULE;
    if (RULE / e - 8.0 >= 0.0 && RULE / e - 8.0 <= 31.0)
      check(magnitude(fc - 1.0) <= RULE_TOL,
            $sformatf("trim %0d for e %0.3f: f_c x%0.3f of the rule's", `PLL_CTRL.trim, e, fc));
    note($sformatf("band %0d trim %0d e %0.3f f_c x%0.3f of the rule's", `PLL_CTRL.band, `PLL_CTRL.trim, e, fc));
  endtask

  // verdict on two searches, with every trial's count against the threshold
  task automatic judge_searches(input string what, input int steps_a, input int code_a [TRIALS],
                                input int count_a [TRIALS], input int band_a);
    bit boundary;
    string why;
    note($sformatf("clean start:%s, band %0d (code:count, threshold %0d)", search_trace(code_a, count_a),
                   band_a, threshold));
    note($sformatf("%s:%s, band %0d", what, search_trace(search_code, search_count), `PLL_CTRL.band));
    why = search_rule(steps_a, code_a, count_a, band_a, search_steps, search_code, search_count,
                      int'(`PLL_CTRL.band), threshold, boundary);
    check(why == "", {"band differs from the clean start's outside the count's resolution: ", why});
    if (boundary)
      note($sformatf("bands %0d and %0d: the search parted where a count lay one below the threshold",
                     band_a, `PLL_CTRL.band));
  endtask

  // N written 37 or 333 cycles after the release (band search, or the preset's
  // step back from the gain count's high level), against the clean start at N
  task automatic case_restart_band(input int n, input int after);
    int waited;
    real t_write;
    string phase;
    begin_case($sformatf("restart_n%0d_at_%0d_%s", n, after, corner));
    discharge();
    restart();
    cycles(after);
    phase = `PLL_CTRL.u_seq.state.name();
    t_write = $realtime;
    apb_write(4'h0, 8'(n));
    f_lo_sum = 0.0; f_hi_sum = 0.0; f_lo_n = 0; f_hi_n = 0;
    wait_lock(int'(2.0 * LOCK_MAX / T_REF), waited);
    check(lock && !cal_fail && $realtime - t_write <= LOCK_MAX,
          $sformatf("lock %b cal_fail %b %0.3f us after the write", lock, cal_fail, ($realtime - t_write) / 1.0e6));
    check(band_at[n] >= 0, "no clean start at this N");
    if (band_at[n] >= 0) judge_searches($sformatf("N written in %s", phase), clean_steps[n], clean_code[n],
                                        clean_count[n], band_at[n]);
    check_trim_rule();
    note($sformatf("band %0d trim %0d vctrl %0.3f VDD, lock %0.3f us after the write", `PLL_CTRL.band,
                   `PLL_CTRL.trim, `PLL_MODEL.vctrl / `PLL_MODEL.vdd, ($realtime - t_write) / 1.0e6));
    hold_one_us();
    end_case();
  endtask

  // The band below a trial that lies one count under the threshold must reach
  // the target inside the control window: the highest control it needs, over
  // every band of the parameter set
  task automatic check_band_below();
    real target, low, high, mid, worst;
    int  worst_band;
    worst = 0.0;
    worst_band = -1;
    for (int k = 0; k < 15; k++) begin
      target = `PLL_MODEL.vco_freq(k + 1, `PLL_MODEL.pre_lo_v) * (2 * `PLL_CTRL.u_band_sar.WINDOW)
               / (threshold - 1);
      low  = 0.0;
      high = `PLL_MODEL.vdd;
      if (`PLL_MODEL.vco_freq(k, high) < target) low = high;
      else
        for (int i = 0; i < 40; i++) begin
          mid = 0.5 * (low + high);
          if (`PLL_MODEL.vco_freq(k, mid) < target) low = mid; else high = mid;
        end
      if (low / `PLL_MODEL.vdd > worst) begin
        worst = low / `PLL_MODEL.vdd;
        worst_band = k;
      end
    end
    check(threshold > 1 && worst > 0.0 && worst <= 0.7,
          $sformatf("band %0d needs %0.3f VDD one count and a step above the preset", worst_band, worst));
    note($sformatf("band below a trial one count under the threshold: at most %0.3f VDD (band %0d)",
                   worst, worst_band));
  endtask

  // Reset asserted in the first band search from a discharged filter, against a
  // clean start from the same state: power-up, as the chip sees it
  task automatic case_reset_in_search(input int n, input int after);
    int  steps, code [TRIALS], count [TRIALS], band;
    real lock_us, clean_us, v_lock;
    begin_case($sformatf("reset_in_search_n%0d_%s", n, corner));
    check_search_rule();

    discharge();
    cold_start(n, lock_us);
    steps = search_steps; code = search_code; count = search_count;
    band = int'(`PLL_CTRL.band);
    clean_us = lock_us;
    v_lock = `PLL_MODEL.vctrl / `PLL_MODEL.vdd;
    check(lock && !cal_fail && lock_us <= LOCK_MAX / 1.0e6,
          $sformatf("clean start: lock %b cal_fail %b at %0.3f us", lock, cal_fail, lock_us));

    discharge();
    restart();
    if (n != 16) apb_write(4'h0, 8'(n));
    cycles(after);
    check(`PLL_CTRL.u_seq.state == `PLL_CTRL.u_seq.SEARCH, "reset not in the band search");
    cold_start(n, lock_us);
    check(lock && !cal_fail && lock_us <= LOCK_MAX / 1.0e6,
          $sformatf("after the reset: lock %b cal_fail %b at %0.3f us", lock, cal_fail, lock_us));
    judge_searches($sformatf("reset %0d cycles after the release", after), steps, code, count, band);
    check_trim_rule();
    check_band_below();
    note($sformatf("clean start band %0d at %0.3f VDD, lock %0.3f us; after the reset band %0d trim %0d at %0.3f VDD, lock %0.3f us after the release",
                   band, v_lock, clean_us, `PLL_CTRL.band, `PLL_CTRL.trim, `PLL_MODEL.vctrl / `PLL_MODEL.vdd, lock_us));
    hold_one_us();
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // A new N while the band search or the gain count runs (RB-3)
  // ---------------------------------------------------------------------------
  // The calibration restarts from idle and must end in the band and trim of an
  // uninterrupted cold start at that N.
  task automatic case_restart(input int n, input int after);
    int waited;
    string phase;
    begin_case($sformatf("restart_n%0d_at_%0d_%s", n, after, corner));
    restart();
    cycles(after);
    phase = `PLL_CTRL.u_seq.state.name();
    apb_write(4'h0, 8'(n));
    wait_lock(int'(2.0 * LOCK_MAX / T_REF), waited);
    check(lock && !cal_fail, $sformatf("lock %b cal_fail %b", lock, cal_fail));
    // The gain count's noise moves the trim by a code between runs. A band
    // picked by the count's resolution (RR-3) has its own trim, judged by the rule.
    check(band_at[n] >= 0, "no clean start at this N");
    if (band_at[n] >= 0) judge_searches($sformatf("N written in %s", phase), clean_steps[n], clean_code[n],
                                        clean_count[n], band_at[n]);
    if (`PLL_CTRL.band == band_at[n])
      check(`PLL_CTRL.trim >= trim_at[n] - 1 && `PLL_CTRL.trim <= trim_at[n] + 1,
            $sformatf("band %0d trim %0d, uninterrupted %0d %0d", `PLL_CTRL.band, `PLL_CTRL.trim,
                      band_at[n], trim_at[n]));
    else
      check_trim_rule();
    hold_one_us();
    note($sformatf("N %0d written in %s: band %0d trim %0d, lock %0.3f us after the release",
                   n, phase, `PLL_CTRL.band, `PLL_CTRL.trim, ($realtime - t_release) / 1.0e6));
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // Reference gaps while locked (RB-7)
  // ---------------------------------------------------------------------------
  // The reference stops after a rising edge (high) or after the falling edge
  // that follows it (low). pump_en must fall within three fb periods of the
  // last rising edge, lock with it, and vctrl must hold. On its return the loop
  // closes again from the PFD's idle state without a band search.
  real t_pump_fell = -1.0;
  real t_lock_fell = -1.0;
  int  lost_rises  = 0;

  real q_off       = 0.0;

  // charge on the filter, as the voltage it settles to with the pump stopped
  function automatic real filter_charge();
    return (`PLL_MODEL.c1_lpf * `PLL_MODEL.v_c1 + `PLL_MODEL.c2_lpf * `PLL_MODEL.vctrl)
         / (`PLL_MODEL.c1_lpf + `PLL_MODEL.c2_lpf);
  endfunction

  always @(negedge `PLL_CTRL.pump_en) begin
    t_pump_fell = $realtime;
    q_off       = filter_charge();
  end
  always @(negedge lock) t_lock_fell = $realtime;
  always @(posedge `PLL_CTRL.u_refloss.lost) lost_rises++;

  // fb rises since the last reference edge, until pump_en falls
  int fb_in_gap = 0;
  bit gap_counting = 0;
  always @(posedge `PLL_CTRL.fb_clk) if (gap_counting && `PLL_CTRL.pump_en) fb_in_gap++;

  real gap_worst_periods = 0.0;
  real gap_worst_ns      = 0.0;

  task automatic case_gap(input real gap_ns, input bit stop_high);
    bit ok;
    int waited;
    real t_last, t_off, t_lock_off, fb_t, v_before, v_after, droop_mv, periods;
    logic [3:0] band_before;
    logic [7:0] status;
    string level;
    if (stop_high) level = "high";
    else           level = "low";
    begin_case($sformatf("ref_gap_%0dns_%s_%s", int'(gap_ns), level, corner));
    lock_at_16(ok);
    cycles(40);
    fb_period(16, fb_t);
    fb_t = fb_t * T_REF;
    band_before = `PLL_CTRL.band;
    @(posedge ref_clk);
    t_last       = $realtime;
    v_before     = `PLL_MODEL.v_c1;
    if (!stop_high) @(negedge ref_clk);
    fb_in_gap    = 0;
    gap_counting = 1;
    #(1.0) ref_run = 0;

    #(gap_ns * 1000.0 - ($realtime - t_last));
    t_off      = t_pump_fell > t_last ? t_pump_fell : -1.0;
    t_lock_off = t_lock_fell > t_last ? t_lock_fell : -1.0;

    check(t_off > 0.0, "pump_en never fell");
    check(t_lock_off > 0.0, "lock never fell");
    check(`PLL_CTRL.u_regs.ref_loss_flag, "STATUS.ref_loss not set without a reference edge");
    check(`PLL_MODEL.up == 1'b0 && `PLL_MODEL.dn == 1'b0, "PFD not held in reset");
    v_after  = `PLL_MODEL.v_c1;
    droop_mv = (v_after - v_before) * 1000.0;
    periods  = (t_off - t_last) / fb_t;
    if (t_off > 0.0) begin
      check(fb_in_gap <= 3, $sformatf("pump_en fell on the fb rise %0d after the last reference edge", fb_in_gap));
      if (fb_in_gap > gap_worst_periods) gap_worst_periods = fb_in_gap;
      if ((t_off - t_last) / 1000.0 > gap_worst_ns) gap_worst_ns = (t_off - t_last) / 1000.0;
    end
    check(magnitude(droop_mv) <= 30.0, $sformatf("C1 moved %0.1f mV over the gap", droop_mv));
    check(magnitude(filter_charge() - q_off) <= 0.1e-3,
          $sformatf("filter charge moved %0.2f mV in holdover, pump_en low", (filter_charge() - q_off) * 1000.0));

    // return
    gap_counting = 0;
    ref_run      = 1;
    waited  = 0;
    while (!lock && !`PLL_CTRL.hold && waited < 1000) begin @(posedge ref_clk); waited++; end
    check(!`PLL_CTRL.hold, "band search after a gap with vctrl inside the window");
    wait_lock(1000, waited);
    check(lock && !cal_fail && `PLL_CTRL.band == band_before,
          $sformatf("lock %b band %0d after %0d", lock, `PLL_CTRL.band, band_before));
    check(!lol_irq, "lol raised by the gap");
    apb_read(4'h4, status);
    check(status[6], $sformatf("STATUS %02x after the return", status));
    apb_write(4'h4, 8'h40);
    apb_read(4'h4, status);
    check(!status[6], "STATUS.ref_loss not cleared");
    note($sformatf("pump_en off on fb rise %0d after the last reference edge, %0.2f ns (%0.2f locked fb periods) after the last rise, lock off at %0.2f ns, C1 moved %0.1f mV, relock %0.2f us after the return",
                   fb_in_gap, (t_off - t_last) / 1000.0, periods, (t_lock_off - t_last) / 1000.0, droop_mv,
                   ($realtime - t_last - gap_ns * 1000.0) / 1.0e6));
    end_case();
  endtask

  // a reference that returns with the control outside the window searches the band again
  task automatic case_gap_outside();
    bit ok;
    int waited;
    begin_case("ref_gap_outside_window");
    lock_at_16(ok);
    cycles(50);
    @(posedge ref_clk);
    #(1.0) ref_run = 0;
    #(1000.0 * 1000.0);
    force_vmon(1'b0, 1'b1);
    ref_run = 1;
    waited = 0;
    while (!`PLL_CTRL.hold && waited < 20) begin @(posedge ref_clk); waited++; end
    check(`PLL_CTRL.hold && `PLL_CTRL.u_seq.state == `PLL_CTRL.u_seq.BIAS,
          "no band search with vmon_hi set at the return");
    release_all();
    wait_lock(1500, waited);
    check(lock && !cal_fail, "no lock after the search");
    end_case();
  endtask

  // the detector is masked while hold = 1: a gap in the band search is no loss
  task automatic case_gap_masked();
    int rises_before;
    begin_case("ref_gap_in_calibration");
    restart();
    cycles(100);
    rises_before = lost_rises;
    @(posedge ref_clk);
    #(1.0) ref_run = 0;
    #(1000.0 * 1000.0);
    check(lost_rises == rises_before, "reference loss declared while hold = 1");
    ref_run = 1;
    cycles(20);
    check(`PLL_CTRL.hold && !`PLL_CTRL.pump_en && !`PLL_CTRL.u_regs.ref_loss_flag,
          "loop or flag moved by a gap in calibration");
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // Calibration that cannot succeed (DR-3): every band scaled past the target
  // ---------------------------------------------------------------------------
  task automatic case_unreachable(input string name, input logic [3:0] end_band);
    real lock_us;
    int locked_cycles;
    begin_case(name);
    cold_start(16, lock_us);
    locked_cycles = 0;
    for (int k = 0; k < 1000; k++) begin
      @(posedge ref_clk);
      if (lock) locked_cycles++;
    end
    check(cal_fail, "no cal_fail");
    check(locked_cycles == 0 && lock_us < 0.0, "lock on an unreachable target");
    check(`PLL_CTRL.band == end_band, $sformatf("failed in band %0d", `PLL_CTRL.band));
    check(`PLL_CTRL.hold && !`PLL_CTRL.pump_en, "loop not left open");
    note($sformatf("band %0d, cal_fail %b, lock %b", `PLL_CTRL.band, cal_fail, lock));
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // Cases at tt
  // ---------------------------------------------------------------------------
  task automatic lock_at_16(output bit ok);
    real lock_us;
    cold_start(16, lock_us);
    ok = lock && !cal_fail;
    check(ok, "no lock to start from");
  endtask

  // calibrate on stimulus, then hand fb over to a copy of ref
  task automatic stimulus_close();
    ratio_lo = 0.95;
    ratio_hi = 0.95 * $pow(I_RATIO, 0.46);
    force_fb(FOLLOW);
    restart();
    while (`PLL_CTRL.hold && !cal_fail) @(posedge ref_clk);
    fb_delay = 60.0; jitter = 0.0;
    aligned_n = 0;
    stim_mode = ALIGNED;
  endtask

  // DR-5: a loop pinned 0.5% short of its target, with the control at the
  // window top, slips once in 200 cycles. Lock must not return, and the
  // sequencer must move on and end, not wait.
  task automatic case_slip_pinned();
    bit ok;
    int waited, relocks;
    begin_case("slow_slip_pinned");
    lock_at_16(ok);
    ratio_lo = 1.0 - 1.0 / 200.0;
    ratio_hi = ratio_lo;
    vmon_hi_value = 1'b1;
    force_fb(FOLLOW);
    waited = 0;
    while (!lol_irq && waited < 400) begin @(posedge ref_clk); waited++; end
    check(lol_irq, "no loss of lock within 400 cycles");
    relocks = 0;
    for (int k = 0; k < 8000 && !cal_fail; k++) begin
      @(posedge ref_clk);
      if (lock) relocks++;
    end
    check(relocks == 0, $sformatf("lock held %0d cycles on a slipping loop", relocks));
    check(cal_fail, "the sequencer never gave up");
    note($sformatf("cal_fail in band %0d, %0.2f us after the loss", `PLL_CTRL.band,
                   ($realtime - t_release) / 1.0e6));
    end_case();
  endtask

  // RB-5: a loop 0.5% short, or 0.5% fast, with the control pinned inside the
  // window (no vmon flag), slips once in 200 cycles. Lock falls at the first
  // slip, must never rise again, and the time-out must end it with cal_fail.
  task automatic case_slip_window(input real ratio);
    bit ok;
    int waited, relocks;
    string kind;
    if (ratio < 1.0) kind = "slow";
    else             kind = "fast";
    begin_case({"slip_in_window_", kind});
    lock_at_16(ok);
    ratio_lo = ratio;
    ratio_hi = ratio_lo;
    force_fb(FOLLOW);
    waited = 0;
    while (!lol_irq && waited < 400) begin @(posedge ref_clk); waited++; end
    check(lol_irq, "no loss of lock within 400 cycles");
    relocks = 0;
    waited  = 0;
    while (!cal_fail && waited < 4000) begin
      @(posedge ref_clk);
      waited++;
      if (lock) relocks++;
    end
    check(relocks == 0, $sformatf("lock held %0d cycles on a slipping loop", relocks));
    check(cal_fail && `PLL_CTRL.hold && !`PLL_CTRL.pump_en, "the time-out never ended it");
    note($sformatf("cal_fail %0.2f us after the release, %0d lock rises judged in all",
                   ($realtime - t_release) / 1.0e6, lock_rises));
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // Control held in the closed loop (RR-4)
  // ---------------------------------------------------------------------------
  // From the loop's closure every band runs at its frequency at a held share
  // of VDD, scaled so that the ring runs at ratio times N f_ref in the band in
  // use, and vmon is forced as the monitor would see that level. The tables
  // are flattened instead of forcing vctrl, because a forced real in the
  // model's step slows every case of the bench by a third. At 0.5% off the
  // loop slips once in 200 cycles. Each release phase gives another phase at
  // the closure. Every lock assertion is judged against the lock definition,
  // and none may come.
  real ring_table [16][40];
  bit  ring_saved = 0;
  real held_v     = 0.0;
  real rise_pe    = 0.0;

  always @(posedge lock) rise_pe = fb_pe;

  // every band's frequency times factor, from the parameter set's table
  task automatic scale_ring(input real factor);
    if (!ring_saved) begin
      for (int c = 0; c < 16; c++)
        for (int i = 0; i < `PLL_MODEL.vco_nv[0][c]; i++) ring_table[c][i] = `PLL_MODEL.vco_f[0][c][i];
      ring_saved = 1;
    end
    for (int c = 0; c < 16; c++)
      for (int i = 0; i < `PLL_MODEL.vco_nv[0][c]; i++) `PLL_MODEL.vco_f[0][c][i] = ring_table[c][i] * factor;
  endtask

  // every band at its frequency at control v times factor, whatever vctrl does
  task automatic pin_ring(input real v, input real factor);
    real f [16];
    scale_ring(1.0);
    for (int c = 0; c < 16; c++) f[c] = `PLL_MODEL.vco_freq(c, v) * factor;
    for (int c = 0; c < 16; c++)
      for (int i = 0; i < `PLL_MODEL.vco_nv[0][c]; i++) `PLL_MODEL.vco_f[0][c][i] = f[c];
  endtask

  // the ring at ratio times N f_ref in the band in use, with the control held at v
  task automatic hold_control(input real v, input real ratio);
    int n_div;
    real f_held;
    n_div = 2 * (7 + `PLL_CTRL.m_sel);
    scale_ring(1.0);
    f_held = `PLL_MODEL.vco_freq(`PLL_CTRL.band, v);
    pin_ring(v, n_div * 1.0e12 / T_REF * ratio / f_held);
    force_vmon(v < `PLL_MODEL.vmon_lo_v, v > `PLL_MODEL.vmon_hi_v);
  endtask

  // one closure, watched for observe cycles or until cal_fail
  task automatic held_slip(input real level, input real ratio, input real phase, input int observe,
                           output int rises, output real worst_pe, output int ended);
    int waited;
    bit lock_was;
    release_phase = phase;
    restart();
    forced = 1;
    wait (!`PLL_CTRL.hold || cal_fail);

    held_v = level * `PLL_MODEL.vdd;
    hold_control(held_v, ratio);

    rises = 0; worst_pe = 0.0; lock_was = 0; waited = 0;
    while (!cal_fail && waited < observe) begin
      @(negedge ref_clk);
      waited++;
      if (lock && !lock_was) begin
        rises++;
        if (magnitude(rise_pe) > magnitude(worst_pe)) worst_pe = rise_pe;
      end
      lock_was = lock;
    end
    ended = cal_fail ? waited : -1;
    release_all();
    scale_ring(1.0);
    release_phase = 1234.0;
  endtask

  // 0.70, 0.75 and 0.80 VDD, 0.5% slow and fast, each from its own release
  // phase. Every false lock of the former rule came within 250 cycles of the
  // closure, so 400 cycles are watched, and one closure runs on until the
  // time-out ends it.
  task automatic case_held_slip();
    real levels [3] = '{0.70, 0.75, 0.80};
    real ratios [2] = '{0.995, 1.005};
    int rises, ended, total, observe, point;
    real worst, phase;
    begin_case($sformatf("held_slip_%s", corner));
    total = 0;
    point = 0;
    foreach (levels[i]) foreach (ratios[j]) begin
      phase   = real'((300 + 700 * point) % 4000);
      observe = point == 2 ? 2100 : 400;
      held_slip(levels[i], ratios[j], phase, observe, rises, worst, ended);
      total += rises;
      check(rises == 0, $sformatf("%0.2f VDD, ring %0.3f: %0d lock rises, worst phase error %0.1f ps",
                                  levels[i], ratios[j], rises, worst));
      if (observe > 400)
        check(ended > 0, $sformatf("%0.2f VDD, ring %0.3f: no cal_fail within %0d cycles", levels[i],
                                   ratios[j], observe));
      if (ended > 0)
        note($sformatf("%0.2f VDD, ring %0.3f, release %0.1f ns: band %0d, %0d lock rises, cal_fail %0d cycles after the closure",
                       levels[i], ratios[j], phase / 1000.0, `PLL_CTRL.band, rises, ended));
      else
        note($sformatf("%0.2f VDD, ring %0.3f, release %0.1f ns: band %0d, %0d lock rises in %0d cycles",
                       levels[i], ratios[j], phase / 1000.0, `PLL_CTRL.band, rises, observe));
      point++;
    end
    note($sformatf("%0d lock rises in %0d closures", total, point));
    end_case();
  endtask

  // Listed miss: a loop 0.3% off holds one sign for 167 cycles, longer than
  // the lock detector waits after a traverse, so lock rises between slips.
  task automatic case_held_slip_slow();
    int rises, ended;
    real worst;
    begin_case("held_slip_slow");
    held_slip(0.75, 0.997, 1300.0, 600, rises, worst, ended);
    check(rises == 0, $sformatf("0.75 VDD, ring 0.997: %0d lock rises, worst phase error %0.1f ps", rises, worst));
    end_case();
  endtask

  // Listed miss: a closure transient that turns the phase round. The ring runs
  // 1% slow until the phase error crosses zero, then 0.5% fast, so the loop
  // crosses back about 45 cycles later and slips 100 cycles after that.
  task automatic case_held_slip_reversal();
    int waited, rises;
    real worst;
    bit lock_was, late_was;
    begin_case("held_slip_reversal");
    restart();
    forced = 1;
    wait (!`PLL_CTRL.hold || cal_fail);
    held_v = 0.75 * `PLL_MODEL.vdd;
    hold_control(held_v, 0.99);

    waited   = 0;
    late_was = 1'b1;
    rises    = 0;
    worst    = 0.0;
    lock_was = 0;
    while (waited < 300) begin
      @(negedge ref_clk);
      waited++;
      if (waited > 4 && `PLL_CTRL.late && !late_was && `PLL_CTRL.rises == 3'd1) break;
      late_was = `PLL_CTRL.late;
    end
    cycles(15);
    hold_control(held_v, 1.005);
    for (int k = 0; k < 600; k++) begin
      @(negedge ref_clk);
      if (lock && !lock_was) begin
        rises++;
        if (magnitude(rise_pe) > magnitude(worst)) worst = rise_pe;
      end
      lock_was = lock;
    end
    check(rises == 0, $sformatf("crossing %0d cycles after the closure, then 0.5%% fast: %0d lock rises, worst phase error %0.1f ps",
                                waited, rises, worst));
    scale_ring(1.0);
    end_case();
  endtask

  // RB-5: losses within one calibration, auto_recal off: the first leaves the
  // loop closed, the second searches the band again, the third fails
  task automatic case_losses();
    bit ok;
    int waited;
    begin_case("three_losses");
    lock_at_16(ok);
    for (int loss = 1; loss <= 3; loss++) begin
      force_fb(STOPPED);
      cycles(4);
      release_all();
      cycles(6);
      check(lol_irq, $sformatf("loss %0d: no lol", loss));
      case (loss)
        1: check(!`PLL_CTRL.hold && !cal_fail, "loss 1: loop not left closed");
        2: check(`PLL_CTRL.hold && `PLL_CTRL.u_seq.state == `PLL_CTRL.u_seq.BIAS && !cal_fail,
                 "loss 2: no band search");
        default: check(cal_fail && `PLL_CTRL.hold && !`PLL_CTRL.pump_en, "loss 3: no cal_fail");
      endcase
      if (loss < 3) begin
        wait_lock(1000, waited);
        check(lock, $sformatf("loss %0d: no relock", loss));
        apb_write(4'h4, 8'h02);
        cycles(WATCH);
      end
    end
    end_case();
  endtask

  // DR-5: control pinned at the window top in a middle band
  task automatic case_pinned();
    bit ok;
    int waited;
    logic [3:0] band_before;
    begin_case("pinned_control");
    lock_at_16(ok);
    band_before = `PLL_CTRL.band;
    force_vmon(1'b0, 1'b1);
    waited = 0;
    while (!`PLL_CTRL.hold && waited < 100) begin @(posedge ref_clk); waited++; end
    check(`PLL_CTRL.hold, "no reaction to a pinned control");
    check(waited >= 32 && waited <= 40, $sformatf("band moved after %0d cycles", waited));
    cycles(2);
    check(lol_irq, "no loss of lock");
    release_all();
    check(`PLL_CTRL.band == band_before + 1, $sformatf("band %0d after %0d", `PLL_CTRL.band, band_before));
    wait_lock(1500, waited);
    check(lock && !cal_fail, "no lock in the next band");
    note($sformatf("band %0d to %0d, relock after %0.2f us", band_before, `PLL_CTRL.band, waited * T_REF / 1.0e6));
    end_case();
  endtask

  // second review, case 2: an acquisition pulse past a window end
  task automatic case_acquisition_pulse();
    real lock_us;
    int waited;
    logic [3:0] band_closed;
    begin_case("acquisition_pulse");
    restart();
    while (`PLL_CTRL.hold && !cal_fail) @(posedge ref_clk);
    band_closed = `PLL_CTRL.band;

    // forced and released between edges: exactly 31 samples each
    @(negedge ref_clk) force_vmon(1'b1, 1'b0);
    cycles(31);
    @(negedge ref_clk) release_all();
    cycles(20);
    @(negedge ref_clk) force_vmon(1'b0, 1'b1);
    cycles(31);
    @(negedge ref_clk) release_all();
    wait_lock(1500, waited);
    check(lock && !cal_fail, "no lock");
    check(`PLL_CTRL.band == band_closed, "band moved on a 31-cycle pulse");
    check(!lol_irq, "lol");
    end_case();
  endtask

  // DR-6: a new N with auto-recalibration, then two losses after recovery
  task automatic case_n_change();
    bit ok;
    int waited;
    real period;
    logic [7:0] status;
    begin_case("n_change_auto_recal");
    lock_at_16(ok);
    apb_write(4'h1, 8'h01);
    apb_write(4'h0, 8'd20);
    cycles(3);
    check(`PLL_CTRL.hold && !lock, "no recalibration after N = 20");
    wait_lock(1000, waited);
    check(lock && !lol_irq, "no relock at N = 20, or lol raised by the write");
    if (lock) begin
      fb_period(64, period);
      check(magnitude(period - 1.0) <= 1.0e-3, $sformatf("fb period %0.5f of ref", period));
      check(magnitude(`PLL_MODEL.f_vco / 5.0e9 - 1.0) <= 1.0e-3,
            $sformatf("f_vco %0.4f GHz", `PLL_MODEL.f_vco / 1.0e9));
    end

    for (int loss = 1; loss <= 2; loss++) begin
      force_fb(STOPPED);
      cycles(4);
      release_all();
      cycles(4);
      check(lol_irq, $sformatf("loss %0d: no lol", loss));
      check(`PLL_CTRL.hold, $sformatf("loss %0d: no recalibration", loss));
      wait_lock(1000, waited);
      check(lock, $sformatf("loss %0d: no relock", loss));
      apb_write(4'h4, 8'h02);
      apb_read(4'h4, status);
      check(!status[1] && !lol_irq, $sformatf("loss %0d: lol not cleared", loss));
      cycles(WATCH);
    end
    end_case();
  endtask

  // DR-7: fb stopped from the start, and in lock
  task automatic case_fb_stopped();
    int waited;
    bit ok;
    begin_case("fb_stopped");
    force_fb(STOPPED);
    restart();
    wait_lock(1000, waited);
    check(cal_fail && !lock, "stopped fb: no cal_fail");
    check(`PLL_CTRL.hold && !`PLL_CTRL.pump_en, "loop not left open");
    release_all();

    lock_at_16(ok);
    force_fb(STOPPED);
    cycles(6);
    check(!lock && lol_irq, "fb stopped in lock: lock held");
    cycles(300);
    check(!lock, "lock on a stopped fb");
    end_case();
  endtask

  // DR-7: fb edges on ref's sampling edge, and on its rising edge in lock
  task automatic case_sampling_edge();
    int total, odd;
    begin_case("fb_on_sampling_edge");
    stimulus_close();
    cycles(140);
    check(lock, "no lock on a copy of ref");

    // in lock: edges near ref's rising edge, jittered, counts stay clean
    jitter = 40.0;
    cycles(400);
    check(lock && !lol_irq, "lock lost with fb near ref's rising edge");

    // on the sampling edge: no edge lost or doubled over a window
    fb_delay = T_REF / 2.0; jitter = 1.0;
    cycles(8);
    total = 0; odd = 0;
    repeat (256) begin
      @(negedge ref_clk);
      total += int'(`PLL_CTRL.rises);
      if (`PLL_CTRL.rises > 3'd2) odd++;
    end
    check(total >= 255 && total <= 257, $sformatf("%0d edges counted in 256 periods", total));
    check(odd == 0, "a count above two");
    note($sformatf("%0d edges in 256 periods with fb on the sampling edge", total));
    end_case();
  endtask

  // bad writes, then RL-8: rejected and same-value writes while locked
  task automatic case_writes();
    bit ok;
    logic [7:0] value, status;
    logic [7:0] bad [5] = '{8'd15, 8'd12, 8'd22, 8'd0, 8'd17};
    int busy_cycles;
    begin_case("bad_and_same_writes");
    lock_at_16(ok);
    busy_cycles = 0;
    fork
      repeat (400) begin
        @(posedge ref_clk);
        if (`PLL_CTRL.hold || !lock) busy_cycles++;
      end
      begin
        foreach (bad[i]) begin
          apb_write(4'h0, bad[i]);
          check(last_err, $sformatf("N = %0d accepted", bad[i]));
          apb_read(4'h0, value);
          check(value == 8'd16, $sformatf("N reads %0d after writing %0d", value, bad[i]));
        end
        apb_read(4'h4, status);
        check(status[4], "error bit not set");
        apb_write(4'h4, 8'h10);
        apb_read(4'h4, status);
        check(!status[4], "error bit not cleared");
        apb_write(4'h5, 8'h03);
        check(last_err, "write to BAND accepted");
        apb_write(4'h4, 8'h10);
        apb_write(4'h0, 8'd16);
        check(!last_err, "same N rejected");
        apb_write(4'h2, 8'd8);
        apb_write(4'h1, 8'h00);
      end
    join
    check(busy_cycles == 0, $sformatf("loop disturbed for %0d cycles", busy_cycles));
    check(`PLL_CTRL.m_sel == 2'd1 && !lol_irq, "m_sel moved or lol");
    end_case();
  endtask

  // lock after exactly 128 clean cycles, never 127: two missing fb edges
  // 128 periods apart leave 127 clean cycles between them
  task automatic case_lock_count();
    int early, waited;
    begin_case("lock_count_128");
    gap_a = 200;
    gap_b = 328;
    stimulus_close();
    while (aligned_n < gap_a) @(posedge ref_clk);
    check(lock, "no lock on a copy of ref");
    cycles(8);
    check(!lock, "lock kept over a missing edge");
    early = 0;
    while (aligned_n < gap_b + 8) begin
      @(posedge ref_clk);
      if (lock) early++;
    end
    check(early == 0, $sformatf("lock for %0d cycles after 127 clean cycles", early));
    waited = 0;
    while (!lock && waited < 300) begin @(posedge ref_clk); waited++; end
    check(lock, "no lock after the last missing edge");
    note($sformatf("lock %0d cycles after the last missing edge", waited + 8));
    gap_a = -1;
    gap_b = -1;
    end_case();
  endtask

  // overrides: trim by register, band by register
  task automatic case_overrides();
    bit ok;
    int waited;
    logic [3:0] band_cal;
    begin_case("overrides");
    lock_at_16(ok);
    band_cal = `PLL_CTRL.band;
    apb_write(4'h3, 8'd20);
    check(!`PLL_CTRL.hold, "recalibration on a disabled override");
    apb_write(4'h2, 8'(band_cal ^ 4'h3));
    cycles(WATCH);
    check(!`PLL_CTRL.hold && lock, "recalibration on a new BAND_OVR with the override off");
    apb_write(4'h1, 8'h04);
    cycles(2);
    check(`PLL_CTRL.hold, "no recalibration on enabling the trim override");
    wait_lock(1000, waited);
    check(lock && `PLL_CTRL.trim == 5'd20, $sformatf("trim %0d, lock %b", `PLL_CTRL.trim, lock));
    apb_write(4'h2, 8'(band_cal));
    apb_write(4'h1, 8'h06);
    cycles(2);
    check(`PLL_CTRL.hold && `PLL_CTRL.band == band_cal, "band override");
    wait_lock(1000, waited);
    check(lock && `PLL_CTRL.band == band_cal, "no lock with the band override");
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus cases: the counting chain against exact fb
  // ---------------------------------------------------------------------------
  // band search with bands 6% apart and the pick 3% below the threshold
  task automatic case_band_search();
    real below;
    begin_case("band_search_every_code");
    below = real'(`PLL_CTRL.u_band_sar.THRESHOLD) / (2.0 * `PLL_CTRL.u_band_sar.WINDOW) - 0.03;
    for (int pick = 0; pick < 16; pick++) begin
      for (int k = 0; k < 16; k++) band_ratio[k] = below * $pow(1.06, real'(k - pick));
      force_fb(BANDS);
      restart();
      while (`PLL_CTRL.u_seq.state != `PLL_CTRL.u_seq.GAIN) @(posedge ref_clk);
      cycles(2);
      check(`PLL_CTRL.band == 4'(pick), $sformatf("picked %0d, expected %0d", `PLL_CTRL.band, pick));
    end
    end_case();
  endtask

  // The rule against e from 0.22 to 0.64 with fb from 0.9 to 1.0 times ref at
  // the low level. Within 0.5% of ref the weighted count averages least, and
  // those points run as a case of their own.
  task automatic case_trim_rule(input bit near_ref);
    real es [5] = '{0.22, 0.26, 0.35, 0.46, 0.64};
    real rs [3];
    real worst, fc;
    string name;
    if (near_ref) begin
      rs   = '{0.995, 0.998, 1.0};
      name = "trim_rule_near_ref";
    end else begin
      rs   = '{0.905, 0.93, 0.96};
      name = "trim_rule";
    end
    begin_case(name);
    worst = 0.0;
    foreach (es[i]) foreach (rs[j]) begin
      ratio_lo = rs[j];
      ratio_hi = rs[j] * $pow(I_RATIO, es[i]);
      force_fb(FOLLOW);
      restart();
      apb_write(4'h1, 8'h02);
      while (!cal_done && !cal_fail) @(posedge ref_clk);
      fc = (8.0 + real'(`PLL_CTRL.trim)) * es[i] / RULE;
      if (magnitude(fc - 1.0) > worst) worst = magnitude(fc - 1.0);
      check(!cal_fail && magnitude(fc - 1.0) <= RULE_TOL,
            $sformatf("e %0.2f fb %0.4f: trim %0d, f_c x%0.3f", es[i], rs[j], `PLL_CTRL.trim, fc));
    end
    note($sformatf("worst f_c error of the rule %0.1f %%", 100.0 * worst));
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  string special [19] = '{"slow_slip_pinned", "slip_in_window_slow", "slip_in_window_fast",
                           "held_slip_slow", "held_slip_reversal",
                           "three_losses", "pinned_control", "acquisition_pulse",
                           "n_change_auto_recal", "fb_stopped", "fb_on_sampling_edge",
                           "bad_and_same_writes", "lock_count_128", "overrides",
                           "ref_gap_outside_window", "ref_gap_in_calibration",
                           "band_search_every_code", "trim_rule",
                           "trim_rule_near_ref"};

  task automatic run_case(input string name);
    case (name)
      "slow_slip_pinned":       case_slip_pinned();
      "slip_in_window_slow":    case_slip_window(1.0 - 1.0 / 200.0);
      "slip_in_window_fast":    case_slip_window(1.0 + 1.0 / 200.0);
      "three_losses":           case_losses();
      "ref_gap_outside_window": case_gap_outside();
      "ref_gap_in_calibration": case_gap_masked();
      "pinned_control":         case_pinned();
      "acquisition_pulse":      case_acquisition_pulse();
      "n_change_auto_recal":    case_n_change();
      "fb_stopped":             case_fb_stopped();
      "fb_on_sampling_edge":    case_sampling_edge();
      "bad_and_same_writes":    case_writes();
      "lock_count_128":         case_lock_count();
      "overrides":              case_overrides();
      "band_search_every_code": case_band_search();
      "trim_rule":              case_trim_rule(0);
      "trim_rule_near_ref":     case_trim_rule(1);
      "held_slip":              case_held_slip();
      "held_slip_slow":         case_held_slip_slow();
      "held_slip_reversal":     case_held_slip_reversal();
      default: begin
        $display("verdict %s FAIL (no such case)", name);
        failures++;
        cases++;
      end
    endcase
  endtask

  initial begin
    string only;
    void'($value$plusargs("corner=%s", corner));
    void'($value$plusargs("group=%s", group));
    for (int k = 0; k < 16; k++) band_ratio[k] = 1.0;
    foreach (band_at[k]) begin band_at[k] = -1; trim_at[k] = -1; end
    shadow_reset();

    if ($value$plusargs("only=%s", only)) begin
      run_case(only);
    end else if (group == "too_slow") begin
      case_unreachable("unreachable_above_band_15", 4'd15);
    end else if (group == "too_fast") begin
      case_unreachable("unreachable_below_band_0", 4'd0);
    end else if (group == "cold") begin
      case_cold(14);
      case_cold(16);
      case_cold(18);
      case_cold(20);
      if (corner == "tt") case_phases();
      case_restart(14, 100);
      case_restart(20, 200);
      case_restart_band(20, 37);
      case_restart_band(20, 333);
      case_reset_in_search(16, 100);
      case_gap(20.0, 1'b1);
      case_gap(1000.0, 1'b0);
      case_gap(10000.0, 1'b1);
      $display("  worst reference gap: pump_en off on fb rise %0d after the last reference edge, at most %0.2f ns after the last rise",
               int'(gap_worst_periods), gap_worst_ns);
      case_held_slip();
    end else begin
      foreach (special[i]) run_case(special[i]);
    end

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("end of bench");
    $finish;
  end

endmodule
