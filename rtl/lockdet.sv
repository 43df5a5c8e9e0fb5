// ============================================================================
//  lockdet.sv : lock and loss-of-lock detector, window monitor filter
// ============================================================================
module lockdet #(
  parameter int LOCK_CYCLES = 128,
  parameter int PIN_CYCLES  = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [2:0] rises,       // fb rising edges this period
  input  logic       vmon_lo,     // asynchronous
  input  logic       vmon_hi,
  output logic       lock,
  output logic       lol,         // one cycle, only from lock
  output logic       pinned_lo,   // vmon_lo for PIN_CYCLES running
  output logic       pinned_hi
);

  localparam int LOCK_BITS = $clog2(LOCK_CYCLES);
  localparam int PIN_BITS  = $clog2(PIN_CYCLES + 1);

  // ---------------------------------------------------------------------------
  // Window monitor: synchronise, then count consecutive cycles
  // ---------------------------------------------------------------------------
  logic [1:0]          lo_sync, hi_sync;
  logic [PIN_BITS-1:0] lo_run,  hi_run;
  logic                lo_now,  hi_now;

  assign lo_now    = lo_sync[1];
  assign hi_now    = hi_sync[1];
  assign pinned_lo = lo_run == PIN_BITS'(PIN_CYCLES);
  assign pinned_hi = hi_run == PIN_BITS'(PIN_CYCLES);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lo_sync <= '0;
      hi_sync <= '0;
      lo_run  <= '0;
      hi_run  <= '0;
    end else begin
      lo_sync <= {lo_sync[0], vmon_lo};
      hi_sync <= {hi_sync[0], vmon_hi};
      lo_run  <= !lo_now ? '0 : pinned_lo ? lo_run : lo_run + 1'b1;
      hi_run  <= !hi_now ? '0 : pinned_hi ? hi_run : hi_run + 1'b1;
    end

  // ---------------------------------------------------------------------------
  // Acquire, then hold lock
  // ---------------------------------------------------------------------------
  logic                 clean;
  logic [LOCK_BITS-1:0] run;

  assign clean = rises == 3'd1 && !lo_now && !hi_now;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock <= 1'b0;
      lol  <= 1'b0;
      run  <= '0;
    end else begin
      lol <= 1'b0;
      if (!enable) begin
        lock <= 1'b0;
        run  <= '0;
      end else if (!lock) begin
        if (!clean)
          run <= '0;
        else if (run == LOCK_BITS'(LOCK_CYCLES - 1))
          lock <= 1'b1;
        else
          run <= run + 1'b1;
      end else if (rises != 3'd1 || pinned_lo || pinned_hi) begin
        lock <= 1'b0;
        lol  <= 1'b1;
        run  <= '0;
      end
    end

endmodule
