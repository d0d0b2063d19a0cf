// =============================================================================
// denim_freq_counter.sv : windowed prescaler count from fb and residue
// =============================================================================

module denim_freq_counter
  import denim_pkg::*;
(
  input  logic                    ref_clk,
  input  logic                    rst_n,
  input  logic                    fb,
  input  logic [DIVIDER_BITS-1:0] residue,
  input  logic [DIVIDER_BITS-1:0] program_count,
  input  logic                    request,
  input  logic [CYCLE_BITS-1:0]   window_cycles,
  input  logic [COUNT_BITS-1:0]   target,
  input  logic                    run_free,
  output logic                    cnt_rst_n,
  output logic                    freeze,
  output logic                    done,
  output logic [COUNT_BITS-1:0]   count,
  output logic [COUNT_BITS-1:0]   error,
  output logic                    slow,
  output logic [EDGE_BITS-1:0]    edges,
  output logic [DIVIDER_BITS-1:0] residue_q,
  output logic [1:0]              fb_step
);

  // ---------------------------------------------------------------------------
  // Gray counter on fb
  // ---------------------------------------------------------------------------
  // fb is a clock of its own, so only a Gray code crosses into ref_clk. The
  // count wraps freely and only its steps are used.
  logic [GRAY_BITS-1:0] fb_binary;
  logic [GRAY_BITS-1:0] fb_gray;

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary + 1'b1;
      fb_gray   <= (fb_binary + 1'b1) ^ ((fb_binary + 1'b1) >> 1);
    end
  end

  // ---------------------------------------------------------------------------
  // Synchroniser and edge steps
  // ---------------------------------------------------------------------------
  // At most two fb edges fit in one reference cycle. The step is registered,
  // so it lags fb by three cycles.
  logic [GRAY_BITS-1:0] sync_first;
  logic [GRAY_BITS-1:0] sync_second;
  logic [GRAY_BITS-1:0] synced_binary;
  logic [GRAY_BITS-1:0] previous_binary;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first      <= '0;
      sync_second     <= '0;
      previous_binary <= '0;
      fb_step         <= '0;
    end else begin
      sync_first      <= fb_gray;
      sync_second     <= sync_first;
      previous_binary <= synced_binary;
      fb_step         <= 2'(synced_binary - previous_binary);
    end
  end

  always_comb begin
    synced_binary[GRAY_BITS-1] = sync_second[GRAY_BITS-1];
    for (int i = GRAY_BITS - 2; i >= 0; i--) begin
      synced_binary[i] = synced_binary[i+1] ^ sync_second[i];
    end
  end

  // ---------------------------------------------------------------------------
  // Window sequence
  // ---------------------------------------------------------------------------
  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, CAPTURE} phase_t;

  phase_t                phase;
  logic [CYCLE_BITS-1:0] cycles_left;
  logic [EDGE_BITS-1:0]  edge_total;
  logic [EDGE_BITS-1:0]  edge_final;

  assign edge_final = edge_total + EDGE_BITS'(fb_step);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      cycles_left <= '0;
      edge_total  <= '0;
      cnt_rst_n   <= 1'b0;
      freeze      <= 1'b0;
      edges       <= '0;
      residue_q   <= '0;
    end else begin
      case (phase)
        IDLE: begin
          cnt_rst_n <= run_free;
          freeze    <= 1'b0;
          if (request) begin
            phase       <= SETTLE;
            cycles_left <= CYCLE_BITS'(SETTLE_CYCLES - 1);
            cnt_rst_n   <= 1'b0;
          end
        end

        SETTLE: begin
          edge_total <= '0;
          if (cycles_left == 0) begin
            phase       <= COUNT;
            cycles_left <= window_cycles - 1'b1;
            cnt_rst_n   <= 1'b1;
          end else begin
            cycles_left <= cycles_left - 1'b1;
          end
        end

        // Steps seen during capture still belong to the window, because the
        // step lags fb by three cycles.
        COUNT: begin
          edge_total <= edge_total + EDGE_BITS'(fb_step);
          if (cycles_left == 0) begin
            phase       <= CAPTURE;
            cycles_left <= CYCLE_BITS'(CAPTURE_CYCLES - 1);
            freeze      <= 1'b1;
          end else begin
            cycles_left <= cycles_left - 1'b1;
          end
        end

        CAPTURE: begin
          edge_total <= edge_total + EDGE_BITS'(fb_step);
          if (cycles_left == 0) begin
            phase     <= IDLE;
            edges     <= edge_final;
            residue_q <= residue;
          end else begin
            cycles_left <= cycles_left - 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Count pipeline
  // ---------------------------------------------------------------------------
  // The partial products, their sum and the distance from the target take
  // one cycle each after the capture, so done follows it by three cycles.
  logic                  captured;
  logic [2:0]            stage;
  logic [COUNT_BITS-1:0] product_low;
  logic [COUNT_BITS-1:0] product_high;
  logic [COUNT_BITS-1:0] offset;

  assign captured = (phase == CAPTURE) && (cycles_left == 0);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      stage        <= '0;
      product_low  <= '0;
      product_high <= '0;
      offset       <= '0;
      count        <= '0;
      error        <= '0;
      slow         <= 1'b0;
      done         <= 1'b0;
    end else begin
      stage <= {stage[1:0], captured};
      done  <= stage[2];

      if (stage[0]) begin
        product_low  <= COUNT_BITS'(edges) * COUNT_BITS'(program_count[1:0]);
        product_high <= COUNT_BITS'(edges) * COUNT_BITS'(program_count[3:2]);
        offset       <= COUNT_BITS'(program_count) - COUNT_BITS'(residue_q);
      end

      if (stage[1]) begin
        count <= product_low + (product_high << 2) + offset;
      end

      if (stage[2]) begin
        error <= (count > target) ? count - target : target - count;
        slow  <= (count <= target);
      end
    end
  end

endmodule
