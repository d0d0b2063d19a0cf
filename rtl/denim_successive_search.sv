// =============================================================================
// denim_successive_search.sv : four-step code search on window counts
// =============================================================================

module denim_successive_search
  import denim_pkg::*;
#(
  parameter int WIDTH = 4
) (
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  count_valid,
  input  logic [COUNT_BITS-1:0] error,
  input  logic                  slow,
  output logic                  request,
  output logic [WIDTH-1:0]      trial,
  output logic                  done,
  output logic [WIDTH-1:0]      result
);

  logic [WIDTH-1:0]      code;
  logic [WIDTH-1:0]      bit_mask;
  logic [WIDTH-1:0]      best;
  logic [COUNT_BITS-1:0] best_error;
  logic                  have_best;
  logic                  kept;
  logic                  busy;

  // ---------------------------------------------------------------------------
  // Trial and its distance from the target
  // ---------------------------------------------------------------------------
  logic             better;
  logic [WIDTH-1:0] best_next;

  assign trial     = code | bit_mask;
  assign better    = !have_best || (error < best_error);
  assign best_next = better ? trial : best;

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------
  // A code is kept while its count is at or below the target, since the
  // frequency rises with both the band and the preset code. When no trial is
  // kept, every one ran fast and code 0 is the answer although never counted.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= '0;
      bit_mask   <= '0;
      best       <= '0;
      best_error <= '0;
      have_best  <= 1'b0;
      kept       <= 1'b0;
      busy       <= 1'b0;
      request    <= 1'b0;
      done       <= 1'b0;
      result     <= '0;
    end else begin
      request <= 1'b0;
      done    <= 1'b0;

      if (start) begin
        code      <= '0;
        bit_mask  <= WIDTH'(1) << (WIDTH - 1);
        have_best <= 1'b0;
        kept      <= 1'b0;
        busy      <= 1'b1;
        request   <= 1'b1;
      end else if (busy && count_valid) begin
        if (better) begin
          best       <= trial;
          best_error <= error;
          have_best  <= 1'b1;
        end
        if (slow) begin
          code <= trial;
          kept <= 1'b1;
        end

        if (bit_mask == WIDTH'(1)) begin
          busy   <= 1'b0;
          done   <= 1'b1;
          result <= (kept || slow) ? best_next : '0;
        end else begin
          bit_mask <= bit_mask >> 1;
          request  <= 1'b1;
        end
      end
    end
  end

endmodule
