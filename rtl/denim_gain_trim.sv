// =============================================================================
// denim_gain_trim.sv : gain windows around the lock preset and pump code
// =============================================================================

module denim_gain_trim
  import denim_pkg::*;
(
  input  logic                   ref_clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [PRESET_BITS-1:0] lock_preset,
  input  logic                   count_valid,
  input  logic [COUNT_BITS-1:0]  count,
  output logic                   request,
  output logic [PRESET_BITS-1:0] preset,
  output logic                   dividing,
  output logic                   done,
  output logic                   no_gain,
  output logic [ICP_BITS-1:0]    pump_code
);

  localparam int QUOTIENT_BITS = 16;

  typedef enum logic [2:0] {IDLE, LOW, HIGH, PREPARE, DIVIDE, CLAMP} phase_t;

  phase_t                   phase;
  logic [PRESET_BITS-1:0]   span_low;
  logic [PRESET_BITS-1:0]   span_high;
  logic [PRESET_BITS-1:0]   span;
  logic [QUOTIENT_BITS-1:0] span_term;
  logic [COUNT_BITS-1:0]    low_count;
  logic [COUNT_BITS:0]      delta;
  logic [COUNT_BITS:0]      divisor;
  logic [QUOTIENT_BITS-1:0] dividend;
  logic [QUOTIENT_BITS-1:0] quotient;
  logic [COUNT_BITS-1:0]    remainder;
  logic [3:0]               bit_index;
  logic                     rising;

  // ---------------------------------------------------------------------------
  // Span, clamped to the ladder
  // ---------------------------------------------------------------------------
  // Registered because the preset port and its read-back follow it. The lock
  // preset settles at least one cycle before the sequencer enters the gain
  // step.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      span_low  <= '0;
      span_high <= '0;
    end else begin
      span_low  <= (lock_preset < PRESET_BITS'(SPAN_CODES)) ? '0
                   : lock_preset - PRESET_BITS'(SPAN_CODES);
      span_high <= (lock_preset > PRESET_BITS'(PRESET_CODES - 1 - SPAN_CODES))
                   ? PRESET_BITS'(PRESET_CODES - 1) : lock_preset + PRESET_BITS'(SPAN_CODES);
    end
  end

  assign preset   = (phase == HIGH) ? span_high : span_low;
  assign dividing = (phase == PREPARE && rising) || (phase == DIVIDE) || (phase == CLAMP);

  // ---------------------------------------------------------------------------
  // Windows and division
  // ---------------------------------------------------------------------------
  // code = (2 C span + delta) / (2 delta), a restoring division one quotient
  // bit a cycle, which rounds to the nearest code. The count difference and
  // the dividend are registered first, so that a step is one subtraction.
  logic [COUNT_BITS:0]   partial;
  logic [COUNT_BITS+1:0] trial;

  assign rising  = !delta[COUNT_BITS] && (delta != '0);
  assign partial = {remainder, dividend[QUOTIENT_BITS-1]};
  assign trial   = {1'b0, partial} - {1'b0, divisor};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      span      <= '0;
      span_term <= '0;
      low_count <= '0;
      delta     <= '0;
      divisor   <= '0;
      dividend  <= '0;
      quotient  <= '0;
      remainder <= '0;
      bit_index <= '0;
      request   <= 1'b0;
      done      <= 1'b0;
      no_gain   <= 1'b0;
      pump_code <= ICP_BITS'(ICP_NOMINAL);
    end else begin
      request <= 1'b0;
      done    <= 1'b0;

      case (phase)
        IDLE: begin
          if (start) begin
            phase   <= LOW;
            no_gain <= 1'b0;
            request <= 1'b1;
          end
        end

        LOW: begin
          span <= span_high - span_low;
          if (count_valid) begin
            low_count <= count;
            phase     <= HIGH;
            request   <= 1'b1;
          end
        end

        HIGH: begin
          span_term <= QUOTIENT_BITS'(2 * TRIM_CONSTANT) * QUOTIENT_BITS'(span);
          if (count_valid) begin
            delta <= {1'b0, count} - {1'b0, low_count};
            phase <= PREPARE;
          end
        end

        PREPARE: begin
          if (!rising) begin
            phase   <= IDLE;
            no_gain <= 1'b1;
            done    <= 1'b1;
          end else begin
            phase     <= DIVIDE;
            divisor   <= {delta[COUNT_BITS-1:0], 1'b0};
            dividend  <= span_term + QUOTIENT_BITS'(delta[COUNT_BITS-1:0]);
            quotient  <= '0;
            remainder <= '0;
            bit_index <= 4'(QUOTIENT_BITS - 1);
          end
        end

        DIVIDE: begin
          dividend <= dividend << 1;
          if (!trial[COUNT_BITS+1]) begin
            remainder <= trial[COUNT_BITS-1:0];
            quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b1};
          end else begin
            remainder <= partial[COUNT_BITS-1:0];
            quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b0};
          end
          if (bit_index == '0) begin
            phase <= CLAMP;
          end else begin
            bit_index <= bit_index - 1'b1;
          end
        end

        CLAMP: begin
          phase <= IDLE;
          done  <= 1'b1;
          if (quotient < QUOTIENT_BITS'(ICP_MIN)) begin
            pump_code <= ICP_BITS'(ICP_MIN);
          end else if (quotient > QUOTIENT_BITS'(ICP_MAX)) begin
            pump_code <= ICP_BITS'(ICP_MAX);
          end else begin
            pump_code <= quotient[ICP_BITS-1:0];
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
