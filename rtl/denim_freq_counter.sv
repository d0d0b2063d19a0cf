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
  input  logic                    run_free,
  output logic                    cnt_rst_n,
  output logic                    freeze,
  output logic                    done,
  output logic [COUNT_BITS-1:0]   count,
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
  logic [GRAY_BITS-1:0] sync_first;
  logic [GRAY_BITS-1:0] sync_second;
  logic [GRAY_BITS-1:0] synced_binary;
  logic [GRAY_BITS-1:0] previous_binary;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first      <= '0;
      sync_second     <= '0;
      previous_binary <= '0;
    end else begin
      sync_first      <= fb_gray;
      sync_second     <= sync_first;
      previous_binary <= synced_binary;
    end
  end

  always_comb begin
    synced_binary[GRAY_BITS-1] = sync_second[GRAY_BITS-1];
    for (int i = GRAY_BITS - 2; i >= 0; i--) begin
      synced_binary[i] = synced_binary[i+1] ^ sync_second[i];
    end
  end

  // At most two fb edges fit in one reference cycle
  assign fb_step = 2'(synced_binary - previous_binary);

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
      done        <= 1'b0;
      count       <= '0;
      edges       <= '0;
      residue_q   <= '0;
    end else begin
      done <= 1'b0;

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
        // synchroniser lags fb by two cycles.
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
            done      <= 1'b1;
            edges     <= edge_final;
            residue_q <= residue;
            count     <= COUNT_BITS'(edge_final) * COUNT_BITS'(program_count)
                         + COUNT_BITS'(program_count) - COUNT_BITS'(residue);
          end else begin
            cycles_left <= cycles_left - 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule
