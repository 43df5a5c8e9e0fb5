// ============================================================================
//  liftring_check.sv : loop assertions on the logic and the model
// ============================================================================
`timescale 1ps/1fs

module liftring_check #(
  parameter real CAL_TIMEOUT = 8.0e-6,   // within the sequencer's time-out (2048 reference cycles)
  parameter real BW_MIN      = 8.0e6,    // bandwidth the trim must reach, Hz
  parameter real BW_MAX      = 12.0e6,
  parameter real PE_LOCK     = 100.0e-12,
  parameter real F_TOL       = 1.0e-3,
  parameter real WIN_LO      = 0.30,     // control window, shares of VDD
  parameter real WIN_HI      = 0.70
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       lock,
  input  logic       cal_fail,
  input  logic       hold,
  input  logic [3:0] band,
  input  logic [4:0] trim,
  input  logic [1:0] m_sel,
  input  logic       vmon_lo,
  input  logic       vmon_hi,
  input  real        vctrl,
  input  real        pe,
  input  real        vdd,
  input  real        fc_trim_min,
  input  real        fc_trim_max
);

  localparam real PS   = 1.0e-12;
  localparam int  LAST = 16;

  int  failures;
  int  fb_in_cycle;
  int  quiet;                           // reference cycles since band, trim, N or hold moved
  bit  lock_was;
  real t_release;                       // reset release or the last calibration start
  real t_ref [LAST + 1];                // the last reference edges, newest first
  real t_fb  [64];                      // the last fb edges, newest first
  int  n_ref, n_fb;
  logic [3:0] band_was;
  logic [4:0] trim_was;
  logic [1:0] m_was;

  initial begin
    failures = 0; fb_in_cycle = 0; quiet = 0; lock_was = 1'b0; t_release = 0.0;
    n_ref = 0; n_fb = 0;
  end

  function automatic real now();
    return $realtime * PS;
  endfunction

  task automatic fail(input string what);
    $display("%0.3f ns: liftring assertion failed: %s", $realtime / 1000.0, what);
    failures++;
  endtask

  always @(posedge rst_n or posedge hold) t_release = now();

  // fb edges
  always @(posedge fb_clk) begin
    for (int i = 63; i > 0; i--) t_fb[i] = t_fb[i - 1];
    t_fb[0] = now();
    if (n_fb < 64) n_fb++;
    fb_in_cycle++;
  end

  // ==========================================================================
  //  Every reference cycle: one fb edge while locked, vctrl in the window
  // ==========================================================================
  // fb edges are counted between falling reference edges: in lock they sit near the
  // rising ones, where a count would depend on the order of events in one time step
  always @(negedge ref_clk) begin
    if (band !== band_was || trim !== trim_was || m_sel !== m_was || hold !== 1'b0)
      quiet = 0;
    else if (quiet < 1000)
      quiet++;
    band_was = band;
    trim_was = trim;
    m_was = m_sel;

    if (lock_was && lock === 1'b1 && quiet >= 2)
      assert (fb_in_cycle == 1)
      else fail($sformatf("cycle slip while locked: %0d fb edges in a reference cycle", fb_in_cycle));

    lock_was = (lock === 1'b1);
    fb_in_cycle = 0;
  end

  always @(posedge ref_clk) begin
    for (int i = LAST; i > 0; i--) t_ref[i] = t_ref[i - 1];
    t_ref[0] = now();
    if (n_ref <= LAST) n_ref++;

    if (lock === 1'b1)
      assert (vctrl >= WIN_LO * vdd && vctrl <= WIN_HI * vdd)
      else fail($sformatf("vctrl %0.4f V outside the window while locked", vctrl));
  end

  // ==========================================================================
  //  Lock: phase error and mean frequency over the last 16 reference cycles
  // ==========================================================================
  always @(posedge lock) begin
    real t0, f_fb, f_ref;
    int k;
    assert (pe <= PE_LOCK && pe >= -PE_LOCK)
    else fail($sformatf("lock rose with a phase error of %0.1f ps", pe / PS));
    if (n_ref > LAST) begin
      t0 = t_ref[LAST];
      f_ref = LAST / (t_ref[0] - t_ref[LAST]);
      k = 0;
      while (k < n_fb - 1 && t_fb[k + 1] >= t0) k++;
      if (k >= 1) begin
        f_fb = k / (t_fb[0] - t_fb[k]);
        assert (f_fb <= f_ref * (1.0 + F_TOL) && f_fb >= f_ref * (1.0 - F_TOL))
        else fail($sformatf("lock rose %0.3f%% off N x f_ref", 100.0 * (f_fb / f_ref - 1.0)));
      end else
        fail("lock rose with no fb edges in the last 16 reference cycles");
    end else
      fail("lock rose before 16 reference cycles");
  end

  // ==========================================================================
  //  Calibration failure: an end band at its window end, the time-out, or
  //  a gain that no trim brings into the bandwidth range
  // ==========================================================================
  always @(posedge cal_fail) begin
    bit end_low, end_high, timed_out, no_trim;
    end_low   = (band == 4'd0)  && vmon_lo;
    end_high  = (band == 4'd15) && vmon_hi;
    timed_out = rst_n && (now() - t_release >= CAL_TIMEOUT);   // from the calibration's start
    no_trim   = (fc_trim_max < BW_MIN) || (fc_trim_min > BW_MAX);
    assert (end_low || end_high || timed_out || no_trim)
    else fail($sformatf("cal_fail in band %0d (lo %0d, hi %0d) at %0.3f us after reset, trim range %0.2f-%0.2f MHz",
                        band, vmon_lo, vmon_hi, (now() - t_release) * 1.0e6,
                        fc_trim_min * 1.0e-6, fc_trim_max * 1.0e-6));
  end

endmodule
