// ============================================================================
//  liftring_pll.sv : the logic closed around the loop model
// ============================================================================
`timescale 1ps/1fs

module liftring_pll (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  output logic       pslverr,
  output logic       lock,
  output logic       lol_irq,
  output logic       cal_done,
  output logic       cal_fail
);

  logic       fb_clk, vmon_lo, vmon_hi;
  logic [3:0] band;
  logic [4:0] trim;
  logic [1:0] m_sel;
  logic       hold, hsel, pump_en;

  // the model's failures and the checker's
  int assert_failures;

  liftring_ctrl u_ctrl (
    .ref_clk, .rst_n, .fb_clk, .vmon_lo, .vmon_hi,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .band, .trim, .m_sel, .hold, .hsel, .pump_en,
    .lock, .lol_irq, .cal_done, .cal_fail
  );

  liftring_model u_model (
    .ref_clk, .rst_n, .band, .trim, .m_sel, .hold, .hsel, .pump_en,
    .fb_clk, .vmon_lo, .vmon_hi
  );

  liftring_check u_check (
    .ref_clk, .rst_n, .fb_clk, .lock, .cal_fail, .hold, .band, .trim, .m_sel,
    .vmon_lo, .vmon_hi,
    .vctrl       (u_model.vctrl),
    .pe          (u_model.pe),
    .vdd         (u_model.vdd),
    .fc_trim_min (u_model.fc_trim_min),
    .fc_trim_max (u_model.fc_trim_max)
  );

  always @(u_model.assert_failures or u_check.failures)
    assert_failures = u_model.assert_failures + u_check.failures;

endmodule
