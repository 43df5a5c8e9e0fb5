// ============================================================================
//  model_alone_tb.sv : the loop model alone from a given state
// ============================================================================
`timescale 1ps/1fs

module model_alone_tb;

  localparam real T_REF   = 4000.0;     // ps
  localparam real T_FIRST = 2000.0;     // first reference edge, ps

  logic       ref_clk = 1'b0;
  logic       rst_n   = 1'b1;
  logic [3:0] band;
  logic [4:0] trim;
  logic [1:0] m_sel;
  logic       hold    = 1'b0;
  logic       hsel    = 1'b0;
  logic       pump_en = 1'b1;
  wire        fb_clk, vmon_lo, vmon_hi;
  int         cycles, code, n, seen;
  int         fd;
  string      out;

  liftring_model u_model (.*);

  initial begin
    if (!$value$plusargs("band=%d", code)) $fatal(1, "no +band");
    band = code[3:0];
    if (!$value$plusargs("trim=%d", code)) $fatal(1, "no +trim");
    trim = code[4:0];
    if (!$value$plusargs("n=%d", n)) $fatal(1, "no +n");
    if (n < 14 || n > 20 || n % 2 != 0) $fatal(1, "N must be even, 14 to 20");
    m_sel = 2'(n / 2 - 7);
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out);
    $fdisplay(fd, "# t_ref_s phase_error_s vctrl_v");
  end

  // reference: first rising edge at 2 ns
  initial begin
    #(T_FIRST);
    forever begin
      ref_clk = 1'b1;
      #(T_REF / 2.0);
      ref_clk = 1'b0;
      #(T_REF / 2.0);
    end
  end

  // one line for each reference edge once its phase error is known
  initial seen = 0;
  always @(u_model.pe_count) if (u_model.pe_count > 0) begin
    $fdisplay(fd, "%.6e %.6e %.6e", u_model.pe_time, u_model.pe, u_model.vctrl);
    seen++;
    if (seen >= cycles) begin
      $fdisplay(fd, "# assert_failures %0d", u_model.assert_failures);
      $fclose(fd);
      $finish;
    end
  end

  // limit by count: the reference edges themselves
  int edges = 0;
  always @(posedge ref_clk) begin
    edges++;
    if (edges > cycles + 4) begin
      $fdisplay(fd, "# stopped: %0d reference edges, %0d phase errors", edges, seen);
      $fclose(fd);
      $finish;
    end
  end

endmodule
