// ============================================================================
//  tb_reset.sv : four-state reset test of the control logic
// ============================================================================
`timescale 1ps/1fs

module tb_reset;

  localparam real T_REF = 4000.0;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       fb_clk  = 1'b0;
  logic       vmon_lo = 1'b0;
  logic       vmon_hi = 1'b0;
  logic       psel    = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite  = 1'b0;
  logic [3:0] paddr   = 4'h0;
  logic [7:0] pwdata  = 8'h00;
  logic [7:0] prdata;
  logic       pready, pslverr;
  logic [3:0] band;
  logic [4:0] trim;
  logic [1:0] m_sel;
  logic       hold, hsel, pump_en, lock, lol_irq, cal_done, cal_fail;

  liftring_ctrl dut (.*);

  always #(T_REF / 2.0) ref_clk = ~ref_clk;

  // ---------------------------------------------------------------------------
  // fb: still until the ring starts, then 0.95 or 1.15 times ref by hsel
  // ---------------------------------------------------------------------------
  initial begin
    #(40000.0);
    forever begin
      fb_clk = 1'b1;
      #((hsel ? T_REF / 1.15 : T_REF / 0.95) / 2.0);
      fb_clk = 1'b0;
      #((hsel ? T_REF / 1.15 : T_REF / 0.95) / 2.0);
    end
  end

  // ---------------------------------------------------------------------------
  // Every output bit, every 250 ps after the release of reset
  // ---------------------------------------------------------------------------
  logic [30:0] outputs;
  logic [30:0] unknown = '0;
  bit          released = 0;

  assign outputs = {prdata, pready, pslverr, band, trim, m_sel, hold, hsel, pump_en,
                    lock, lol_irq, cal_done, cal_fail};

  always #250 if (released)
    for (int i = 0; i < 31; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;

  task automatic apb(input logic write, input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    psel = 1; pwrite = write; paddr = addr; pwdata = data; penable = 0;
    @(negedge ref_clk);
    penable = 1;
    @(negedge ref_clk);
    psel = 0; penable = 0; pwrite = 0;
  endtask

  // The level of an asynchronous reset acts only through its edge in
  // simulation, and fb does not run before the release: start from X.
  initial begin
    int count;
    #(1.0) rst_n = 1'b0;
    #(10000.0);
    rst_n = 1'b1;
    #(1.0);
    released = 1;

    for (int a = 0; a < 16; a++) apb(1'b0, 4'(a), 8'h00);
    #(3000000.0);
    for (int a = 0; a < 16; a++) apb(1'b0, 4'(a), 8'h00);
    apb(1'b1, 4'h0, 8'd15);
    apb(1'b1, 4'h0, 8'd20);
    #(400000.0);

    count = 0;
    for (int i = 0; i < 31; i++) count += unknown[i];
    $display("band %0d trim %0d hold %0b cal_done %0b cal_fail %0b", band, trim, hold, cal_done, cal_fail);
    $display("unknown_outputs = %0d", count);
    $display("end of reset test");
    $finish;
  end

endmodule
