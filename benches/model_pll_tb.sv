// ============================================================================
//  model_pll_tb.sv : cold start, lock and an N change around the model
// ============================================================================
`timescale 1ps/1fs

module model_pll_tb;

  localparam real T_REF  = 4000.0;      // ps
  localparam real PS     = 1.0e-12;
  localparam logic [3:0] ADDR_N = 4'h0;

  logic       ref_clk = 1'b0;
  logic       rst_n   = 1'b1;
  logic       psel    = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite  = 1'b0;
  logic [3:0] paddr   = '0;
  logic [7:0] pwdata  = '0;
  wire  [7:0] prdata;
  wire        pready, pslverr, lock, lol_irq, cal_done, cal_fail;

  int  n, n_next, lock_cycles, locked_cycles;
  bit  got;
  real t_release, t_lock, t_write;
  real drift_time, drift_step;

  liftring_pll u_pll (.*);

  always #(T_REF / 2.0) ref_clk = ~ref_clk;

  // ==========================================================================
  //  Bus and waits
  // ==========================================================================
  task automatic apb_write(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    psel = 1'b1; pwrite = 1'b1; paddr = addr; pwdata = data; penable = 1'b0;
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  // limit by count: reference cycles
  task automatic wait_lock(input int limit, output bit locked, output real t);
    locked = 1'b0;
    t = 0.0;
    for (int k = 0; k < limit; k++) begin
      @(posedge ref_clk);
      #1;
      if (lock === 1'b1) begin
        locked = 1'b1;
        t = ($realtime - 1.0) * PS;
        break;
      end
      if (cal_fail === 1'b1) break;
    end
  endtask

  task automatic report(input string key, input bit locked, input real t_from, input real t_at);
    $display("run %s locked:%0d t_from:%.9e t_lock:%.9e band:%0d trim:%0d vctrl:%.6e f_vco:%.6e pe:%.6e cal_done:%0d cal_fail:%0d",
             key, locked, t_from, t_at, u_pll.band, u_pll.trim, u_pll.u_model.vctrl,
             u_pll.u_model.f_vco, u_pll.u_model.pe, cal_done, cal_fail);
  endtask

  // The tables move to the other temperature end over drift_time, then stay there for
  // locked_cycles more; lock must hold and the sequencer must never take hold again.
  task automatic drift_run();
    int cycles, lost, recal;
    cycles = int'(drift_time / (T_REF * PS)) + locked_cycles;
    lost = -1;
    recal = -1;
    u_pll.u_model.drift_begin(drift_time, drift_step);
    for (int k = 0; k < cycles; k++) begin
      @(posedge ref_clk);
      #1;
      if (lost < 0 && lock !== 1'b1) lost = k;
      if (recal < 0 && u_pll.hold !== 1'b0) recal = k;
    end
    $display("run drift cycles:%0d lost_at:%0d recal_at:%0d band:%0d trim:%0d vctrl:%.6e f_vco:%.6e pe:%.6e",
             cycles, lost, recal, u_pll.band, u_pll.trim, u_pll.u_model.vctrl, u_pll.u_model.f_vco,
             u_pll.u_model.pe);
  endtask

  // ==========================================================================
  //  Cold start at N, then the change to n_next or the drift
  // ==========================================================================
  initial begin
    if (!$value$plusargs("n=%d", n)) $fatal(1, "no +n");
    if (!$value$plusargs("n_next=%d", n_next)) $fatal(1, "no +n_next");
    if (!$value$plusargs("lock_cycles=%d", lock_cycles)) $fatal(1, "no +lock_cycles");
    if (!$value$plusargs("locked_cycles=%d", locked_cycles)) $fatal(1, "no +locked_cycles");

    // reset asserted by an edge (four-state flops see it), released between reference edges
    #1;
    rst_n = 1'b0;
    #(10.3 * T_REF - 1.0);
    rst_n = 1'b1;
    t_release = $realtime * PS;
    if (n != 16) apb_write(ADDR_N, 8'(n));
    wait_lock(lock_cycles, got, t_lock);
    report("cold", got, t_release, t_lock);

    if (got && $value$plusargs("drift_time=%f", drift_time)) begin
      if (!$value$plusargs("drift_step=%f", drift_step)) $fatal(1, "no +drift_step");
      repeat (locked_cycles) @(posedge ref_clk);
      drift_run();
    end else if (got) begin
      repeat (locked_cycles) @(posedge ref_clk);
      @(negedge ref_clk);
      t_write = $realtime * PS;
      apb_write(ADDR_N, 8'(n_next));
      for (int k = 0; k < 16 && lock === 1'b1; k++) @(posedge ref_clk);
      wait_lock(lock_cycles, got, t_lock);
      report("change", got, t_write, t_lock);
      if (got) repeat (locked_cycles) @(posedge ref_clk);
    end

    $display("run end assert_failures:%0d", u_pll.assert_failures);
    $display("end of runs");
    $finish;
  end

endmodule
