// ============================================================================
//  band_sar.sv : band search by successive approximation
// ============================================================================
module band_sar #(
  parameter int SETTLE = 6,   // 4 cycles for the ring plus the sampler's 2
  parameter int WINDOW = 32,
  parameter int MARGIN = 0    // counts below the target that a kept band must read
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cancel,      // a new calibration: back to idle
  input  logic       start,
  input  logic [3:0] edges,     // fb rising plus falling edges this period
  output logic [3:0] trial,
  output logic [3:0] code,
  output logic       done
);

  localparam int TIMER_BITS = $clog2(WINDOW + SETTLE + 1);
  localparam int SUM_BITS   = $clog2(4 * WINDOW + 1) + 1;

  // Both fb edges are counted, so a period is two counts and the target is
  // twice the window: half-period resolution keeps the window short.
  //
  // A band is kept only while it reads MARGIN counts (1.6% each) below the
  // target at the 0.40 VDD preset. Three counts kept a warmed lock point inside
  // the window, but placed ss_hot's lock points where the gain is low, and the
  // transistor loop there missed its hold bound, so no margin is used.
  //
  // A count reads either integer next to its mean, set by fb's phase at the
  // window start. A trial band less than one count below the threshold can
  // therefore be kept by one search and dropped by the next, which then ends
  // one band lower. Both bands reach the target, because the band below then
  // needs at most one band step (under 10%) and MARGIN + 1 counts above the
  // held point.
  localparam logic [SUM_BITS-1:0] THRESHOLD = SUM_BITS'(2 * WINDOW - MARGIN);

  typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

  state_t                state;
  logic [1:0]            step;
  logic [TIMER_BITS-1:0] timer;
  logic [SUM_BITS-1:0]   sum;
  logic [SUM_BITS-1:0]   sum_next;
  logic                  keep;
  logic [3:0]            result;

  assign sum_next = sum + SUM_BITS'(edges);
  assign keep     = sum_next < THRESHOLD;
  assign result   = keep ? trial : trial & ~(4'b0001 << step);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      step  <= '0;
      timer <= '0;
      sum   <= '0;
      trial <= 4'b1000;
      code  <= '0;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;

      if (cancel) begin
        state <= IDLE;
      end else case (state)
        IDLE:
          if (start) begin
            state <= SETTLING;
            step  <= 2'd3;
            timer <= '0;
            trial <= 4'b1000;
            code  <= '0;
          end

        SETTLING:
          if (timer == TIMER_BITS'(SETTLE - 1)) begin
            state <= COUNTING;
            timer <= '0;
            sum   <= '0;
          end else begin
            timer <= timer + 1'b1;
          end

        COUNTING: begin
          sum   <= sum_next;
          timer <= timer + 1'b1;
          if (timer == TIMER_BITS'(WINDOW - 1)) begin
            timer <= '0;
            if (step == 2'd0) begin
              state <= IDLE;
              code  <= result;
              trial <= result;
              done  <= 1'b1;
            end else begin
              state <= SETTLING;
              step  <= step - 1'b1;
              trial <= result | (4'b0001 << (step - 1'b1));
            end
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
