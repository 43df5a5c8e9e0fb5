// ============================================================================
//  lockdet.sv : lock and loss-of-lock detector, window monitor filter
// ============================================================================
module lockdet #(
  parameter int LOCK_CYCLES   = 128,
  parameter int PIN_CYCLES    = 32,
  parameter int OPEN_CYCLES   = 3,
  parameter int SETTLE_CYCLES = 112,
  parameter int BACK_CYCLES   = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear_n,     // lock only: also cleared by a lost reference
  input  logic       enable,
  input  logic [2:0] rises,       // fb rising edges this period
  input  logic       late,        // the fb rise came after ref's rising edge
  input  logic       vmon_lo,     // asynchronous
  input  logic       vmon_hi,
  output logic       lock,
  output logic       lol,         // one cycle, only from lock
  output logic       pinned_lo,   // vmon_lo for PIN_CYCLES running
  output logic       pinned_hi,
  output logic       outside      // vmon_lo or vmon_hi, synchronised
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
  assign outside   = lo_now || hi_now;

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
  // Phase drift
  // ---------------------------------------------------------------------------
  // Only the sign of the phase error (late) is seen here. A loop off frequency
  // by e passes the count for 1/e cycles between slips, crossing zero phase
  // once in mid-run and moving e x T_ref a cycle away from it. A flip of late
  // with one fb edge is a crossing, as a slip flips it with a count of 0 or 2.
  // A crossing that ends a run begun at a slip or at the closure is a
  // traverse, and lock waits SETTLE_CYCLES after it. So a loop that slips
  // within 2 x SETTLE_CYCLES (e of 0.45% and more) never locks.
  //
  // A settling loop also reaches zero, 50 to 130 cycles after the closure. Its
  // run there mostly began at a fast first crossing, and jitter then carries
  // its sign back, so a crossing more than BACK_CYCLES after a traverse
  // withdraws it. A slipping loop is at least 72 ps past zero by then. A
  // slower slip, or a closure transient that turns the phase round before the
  // first slip, can still raise lock, and the next slip drops it.
  localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);
  localparam int OPEN_BITS   = $clog2(OPEN_CYCLES + 1);

  logic                   late_last;
  logic [OPEN_BITS-1:0]   opened;
  logic                   fresh;
  logic                   flip;
  logic                   crossing;
  logic                   origin;     // this run began at a slip or at the closure
  logic                   back;
  logic                   traverse;
  logic [SETTLE_BITS-1:0] since;
  logic                   settled;

  assign fresh    = opened != OPEN_BITS'(OPEN_CYCLES);
  assign flip     = late != late_last;
  assign crossing = flip && rises == 3'd1 && !fresh;
  assign traverse = crossing && origin;
  assign back     = crossing && since >= SETTLE_BITS'(BACK_CYCLES);
  assign settled  = since == SETTLE_BITS'(SETTLE_CYCLES) && !traverse;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      late_last <= 1'b0;
      opened    <= '0;
      origin    <= 1'b1;
      since     <= '0;
    end else begin
      late_last <= late;
      if (!enable)
        opened <= '0;
      else if (fresh)
        opened <= opened + 1'b1;

      // late still shows the edges from before the closure while fresh
      if (!enable || fresh) begin
        origin <= 1'b1;
        since  <= '0;
      end else begin
        if (flip)
          origin <= !crossing;

        if (traverse)
          since <= '0;
        else if (back)
          since <= SETTLE_BITS'(SETTLE_CYCLES);
        else if (since != SETTLE_BITS'(SETTLE_CYCLES))
          since <= since + 1'b1;
      end
    end

  // ---------------------------------------------------------------------------
  // Acquire, then hold lock
  // ---------------------------------------------------------------------------
  logic                 clean;
  logic [LOCK_BITS-1:0] run;

  assign clean = rises == 3'd1 && !lo_now && !hi_now;

  // The lost-reference clear is released from the fb domain at any phase of
  // ref. enable is low until two ref cycles later, so every flop here has its
  // reset value at its D input when the clear lets go.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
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
        else if (run != LOCK_BITS'(LOCK_CYCLES - 1))
          run <= run + 1'b1;
        else if (settled)
          lock <= 1'b1;
      end else if (rises != 3'd1 || pinned_lo || pinned_hi) begin
        lock <= 1'b0;
        lol  <= 1'b1;
        run  <= '0;
      end
    end

endmodule
