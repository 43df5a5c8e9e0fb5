// ============================================================================
//  trim.sv : pump trim from the picked band's measured gain
// ============================================================================
module trim #(
  parameter int SETTLE_LO = 6,    // band change: 4 cycles plus the sampler's 2
  parameter int SETTLE_HI = 18,   // preset step to 0.70 VDD: 16 cycles plus 2
  parameter int HALF      = 64    // each count spans two halves
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [3:0] edges,       // fb rising plus falling edges this period
  input  logic [2:0] rises,       // fb rising edges this period
  output logic       hsel,
  output logic       done,
  output logic       fail,
  output logic [4:0] code,
  output logic [5:0] gain,        // 8 + trim before clamping
  output logic [7:0] count_lo,    // fb rising edges over the low window
  output logic [7:0] count_hi     // and over the high window
);

  // ---------------------------------------------------------------------------
  // Rule
  // ---------------------------------------------------------------------------
  // (8 + trim) e = 8.36 holds f_c at 10 MHz, and e = ln(c_hi/c_lo)/ln(1.404).
  // With ln x = 2(x - 1)/(x + 1) (under 0.6% low for e up to 0.8) this becomes
  // 8 + trim = 1.418 (L_hi + L_lo)/(L_hi - L_lo), here 363/256.
  localparam int RULE_NUM   = 363;
  localparam int RULE_SHIFT = 8;

  localparam int WINDOW     = 2 * HALF;
  localparam int TIMER_BITS = $clog2(WINDOW + SETTLE_HI + 1);
  localparam int RUN_BITS   = $clog2(8 * WINDOW + 1);
  localparam int ACC_BITS   = RUN_BITS + $clog2(HALF) + 2;
  localparam int DIV_BITS   = ACC_BITS + RULE_SHIFT + 8;

  typedef enum logic [2:0] {IDLE, SETTLE_L, COUNT_L, SETTLE_H, COUNT_H, CHECK, DIVIDE, FINISH} state_t;

  state_t                       state;
  logic [TIMER_BITS-1:0]        timer;
  logic [RUN_BITS-1:0]          run;
  logic [RUN_BITS-1:0]          run_next;
  logic signed [ACC_BITS-1:0]   acc;
  logic signed [ACC_BITS-1:0]   acc_next;
  logic signed [ACC_BITS-1:0]   level_lo;
  logic [7:0]                   rises_seen;
  logic [8:0]                   rises_next;
  logic [DIV_BITS-1:0]          remainder;
  logic [DIV_BITS-1:0]          divisor;
  logic [2:0]                   bit_index;
  logic [6:0]                   quotient;

  // ---------------------------------------------------------------------------
  // Triangular-weighted count
  // ---------------------------------------------------------------------------
  // The running edge count is subtracted over the first half and added over the
  // second, which averages the count over HALF overlapping windows. The
  // quantisation of a single window mostly cancels, except with fb within a
  // fraction of a percent of ref, where it is no worse than one plain count.
  assign run_next   = run + RUN_BITS'(edges);
  assign acc_next   = (timer < TIMER_BITS'(HALF)) ? acc - ACC_BITS'(run_next)
                                                  : acc + ACC_BITS'(run_next);
  assign rises_next = {1'b0, rises_seen} + 9'(rises);

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      timer      <= '0;
      run        <= '0;
      acc        <= '0;
      level_lo   <= '0;
      rises_seen <= '0;
      remainder  <= '0;
      divisor    <= '0;
      bit_index  <= '0;
      quotient   <= '0;
      hsel       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
      code       <= 5'd8;
      gain       <= '0;
      count_lo   <= '0;
      count_hi   <= '0;
    end else begin
      done <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            state <= SETTLE_L;
            timer <= '0;
            hsel  <= 1'b0;
            fail  <= 1'b0;
          end

        SETTLE_L, SETTLE_H: begin
          timer      <= timer + 1'b1;
          run        <= '0;
          acc        <= '0;
          rises_seen <= '0;
          if (state == SETTLE_L && timer == TIMER_BITS'(SETTLE_LO - 1)) begin
            state <= COUNT_L;
            timer <= '0;
          end
          if (state == SETTLE_H && timer == TIMER_BITS'(SETTLE_HI - 1)) begin
            state <= COUNT_H;
            timer <= '0;
          end
        end

        COUNT_L, COUNT_H: begin
          run        <= run_next;
          acc        <= acc_next;
          rises_seen <= rises_next[8] ? 8'hff : rises_next[7:0];
          timer      <= timer + 1'b1;
          if (timer == TIMER_BITS'(WINDOW - 1)) begin
            timer <= '0;
            if (state == COUNT_L) begin
              state    <= SETTLE_H;
              hsel     <= 1'b1;
              level_lo <= acc_next;
              count_lo <= rises_next[8] ? 8'hff : rises_next[7:0];
            end else begin
              state    <= CHECK;
              hsel     <= 1'b0;
              count_hi <= rises_next[8] ? 8'hff : rises_next[7:0];
            end
          end
        end

        // The second count must lie above the first: anything else is no gain
        // a ring can have (fb stopped, or the preset not moving the control).
        CHECK: begin
          remainder <= DIV_BITS'(RULE_NUM) * DIV_BITS'(acc + level_lo)
                     + (DIV_BITS'(acc - level_lo) << (RULE_SHIFT - 1));
          divisor   <= DIV_BITS'(acc - level_lo) << RULE_SHIFT;
          bit_index <= 3'd6;
          quotient  <= '0;
          if (level_lo <= 0 || acc <= level_lo) begin
            state <= IDLE;
            fail  <= 1'b1;
            done  <= 1'b1;
            gain  <= '0;
          end else begin
            state <= DIVIDE;
          end
        end

        // Restoring division, one quotient bit a cycle; a quotient past 127
        // (a gain near zero) saturates.
        DIVIDE: begin
          if (bit_index == 3'd6 && remainder >= (divisor << 7)) begin
            quotient <= 7'h7f;
            state    <= FINISH;
          end else begin
            if (remainder >= (divisor << bit_index)) begin
              remainder           <= remainder - (divisor << bit_index);
              quotient[bit_index] <= 1'b1;
            end
            if (bit_index == 3'd0)
              state <= FINISH;
            else
              bit_index <= bit_index - 1'b1;
          end
        end

        FINISH: begin
          state <= IDLE;
          done  <= 1'b1;
          gain  <= (quotient > 7'd63) ? 6'd63 : quotient[5:0];
          code  <= (quotient < 7'd8)  ? 5'd0
                 : (quotient > 7'd39) ? 5'd31
                 : 5'(quotient - 7'd8);
        end

        default: state <= IDLE;
      endcase
    end

endmodule
