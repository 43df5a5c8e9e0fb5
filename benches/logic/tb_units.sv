// ============================================================================
//  tb_units.sv : logic pieces against testbench stimulus
// ============================================================================
`timescale 1ps/1fs

module tb_units;

  localparam real T_REF = 4000.0;    // ps

  // ---------------------------------------------------------------------------
  // Device
  // ---------------------------------------------------------------------------
  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       fb_clk  = 1'b0;
  logic       vmon_lo = 1'b0;
  logic       vmon_hi = 1'b0;
  logic       psel    = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite  = 1'b0;
  logic [3:0] paddr   = '0;
  logic [7:0] pwdata  = '0;
  logic [7:0] prdata;
  logic       pready, pslverr;
  logic [3:0] band;
  logic [4:0] trim;
  logic [1:0] m_sel;
  logic       hold, hsel, pump_en, lock, lol_irq, cal_done, cal_fail;

  liftring_ctrl dut (.*);

  always #(T_REF / 2.0) ref_clk = ~ref_clk;

  // ---------------------------------------------------------------------------
  // fb stimulus
  // ---------------------------------------------------------------------------
  // fb runs at ratio_lo (hsel = 0) or ratio_hi (hsel = 1) times f_ref, or, in
  // band mode, at the ratio that band_ratio gives for the current band. With
  // aligned set it is a copy of ref delayed by fb_delay.
  real    ratio_lo   = 1.0;
  real    ratio_hi   = 1.0;
  real    band_ratio [16];
  bit     band_mode  = 0;
  bit     fb_stopped = 0;
  bit     aligned    = 0;
  real    fb_delay   = 500.0;
  real    duty       = 0.5;

  function automatic real fb_period();
    real ratio;
    ratio = band_mode ? band_ratio[band] : (hsel ? ratio_hi : ratio_lo);
    return T_REF / ratio;
  endfunction

  initial begin : fb_source
    real period;
    forever begin
      if (fb_stopped) begin
        #(T_REF);
      end else if (aligned) begin
        @(posedge ref_clk);
        #(fb_delay) fb_clk = 1'b1;
        #(T_REF * duty) fb_clk = 1'b0;
      end else begin
        period = fb_period();
        fb_clk = 1'b1;
        #(period * duty);
        fb_clk = 1'b0;
        #(period * (1.0 - duty));
      end
    end
  end

  // ---------------------------------------------------------------------------
  // APB
  // ---------------------------------------------------------------------------
  logic last_err;

  task automatic apb_write(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    psel = 1; pwrite = 1; paddr = addr; pwdata = data; penable = 0;
    @(negedge ref_clk);
    penable = 1;
    @(posedge ref_clk);
    last_err = pslverr;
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
  int failures = 0;
  int cases    = 0;
  int case_errors;

  task automatic begin_case(input string name);
    $display("case %s", name);
    case_errors = 0;
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_errors++;
      $display("  miss: %s", what);
    end
  endtask

  task automatic end_case(input string name);
    cases++;
    if (case_errors == 0) $display("verdict %s pass", name);
    else begin
      failures++;
      $display("verdict %s FAIL (%0d)", name, case_errors);
    end
  endtask

  // The level of an asynchronous reset acts only through its edge in
  // simulation, and fb does not run before the release: start from X.
  task automatic restart();
    rst_n = 1'bx;
    #(1.0) rst_n = 0;
    psel = 0; penable = 0; pwrite = 0;
    repeat (3) @(posedge ref_clk);
    #(1234.0);
    rst_n = 1;
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  // Counting: rising edges over 200 periods against the stimulus ratio
  task automatic case_count(input real ratio, input real duty_cycle);
    int total, falls;
    string name;
    name = $sformatf("count_r%0.3f_d%0.2f", ratio, duty_cycle);
    begin_case(name);
    aligned = 0; fb_stopped = 0; band_mode = 0;
    ratio_lo = ratio; ratio_hi = ratio; duty = duty_cycle;
    restart();
    cycles(10);
    total = 0; falls = 0;
    repeat (200) begin
      @(posedge ref_clk);
      #1;
      total += int'(dut.rises);
      falls += int'(dut.falls);
    end
    check(total >= $rtoi(200.0 * ratio) - 1 && total <= $rtoi(200.0 * ratio) + 1,
          $sformatf("rising edges %0d, expected %0.1f", total, 200.0 * ratio));
    check(falls >= $rtoi(200.0 * ratio) - 1 && falls <= $rtoi(200.0 * ratio) + 1,
          $sformatf("falling edges %0d, expected %0.1f", falls, 200.0 * ratio));
    end_case(name);
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Trim from the measured gain: with band override the search is skipped
  // and fb follows hsel, so the rule sees exactly the ratio 1.404^e.
  real worst_rule;

  task automatic trim_point(input real e, input real r_lo);
    real ideal, fc_ratio;
    ratio_lo = r_lo;
    ratio_hi = r_lo * $pow(1.4038, e);
    aligned = 0; fb_stopped = 0; band_mode = 0; duty = 0.5;
    restart();
    cycles(4);
    apb_write(4'h1, 8'h02);
    wait (cal_done || cal_fail);
    cycles(2);
    ideal    = 8.36 / e;
    fc_ratio = (8.0 + real'(trim)) * e / 8.36;
    if (ideal >= 8.5 && ideal <= 38.5) begin
      if (magnitude(fc_ratio - 1.0) > worst_rule) worst_rule = magnitude(fc_ratio - 1.0);
      check(!cal_fail && magnitude(fc_ratio - 1.0) <= 0.06,
            $sformatf("e %0.3f r_lo %0.4f: trim %0d (gain %0d), ideal %0.2f, f_c x%0.3f",
                      e, r_lo, trim, dut.gain, ideal - 8.0, fc_ratio));
    end
  endtask

  task automatic case_trim_rule();
    real es [7] = '{0.22, 0.26, 0.30, 0.35, 0.46, 0.55, 0.64};
    real rs [10] = '{0.905, 0.93, 0.96, 0.985, 0.994, 0.996, 0.998, 0.999, 0.9995, 1.0};
    begin_case("trim_rule");
    worst_rule = 0.0;
    foreach (es[i]) foreach (rs[j]) trim_point(es[i], rs[j]);
    $display("  worst f_c error of the rule %0.2f %%", 100.0 * worst_rule);
    end_case("trim_rule");
  endtask

  // Band search: stimulus bands 6% apart, the pick 3% below ref
  task automatic case_band_search();
    begin_case("band_search_every_code");
    for (int pick = 0; pick < 16; pick++) begin
      for (int k = 0; k < 16; k++) band_ratio[k] = 0.97 * $pow(1.06, real'(k - pick));
      aligned = 0; fb_stopped = 0; band_mode = 1; duty = 0.45;
      restart();
      wait (dut.u_seq.state == dut.u_seq.GAIN);
      cycles(2);
      check(band == 4'(pick), $sformatf("picked %0d, expected %0d", band, pick));
    end
    band_mode = 0;
    end_case("band_search_every_code");
  endtask

  initial begin
    for (int k = 0; k < 16; k++) band_ratio[k] = 1.0;

    case_count(0.93, 0.5);
    case_count(1.27, 0.43);
    case_count(2.42, 0.6);
    case_band_search();
    case_trim_rule();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("end of bench");
    $finish;
  end

endmodule
