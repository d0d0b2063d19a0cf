// =============================================================================
// denim_lock_detect.sv : PFD hit indicator, fb edge frame and window
// =============================================================================

module denim_lock_detect
  import denim_pkg::*;
(
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       locked,
  input  logic       hit_up,
  input  logic       hit_dn,
  input  logic       in_window,
  input  logic [1:0] fb_step,
  input  logic [3:0] persist_log2,
  input  logic [3:0] window_log2,
  input  logic [3:0] limit_log2,
  output logic       lock_set,
  output logic       loss
);

  localparam int WIDTH = 17;

  logic             hit;
  logic [WIDTH-1:0] persist;
  logic [WIDTH-1:0] hit_window;
  logic [WIDTH-1:0] hit_limit;

  assign hit        = hit_up || hit_dn;
  assign persist    = WIDTH'(1) << persist_log2;
  assign hit_window = WIDTH'(1) << window_log2;
  assign hit_limit  = WIDTH'(1) << limit_log2;

  // ---------------------------------------------------------------------------
  // Cycles without a hit
  // ---------------------------------------------------------------------------
  logic [WIDTH-1:0] quiet;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet <= '0;
    end else if (!enable || hit) begin
      quiet <= '0;
    end else if (quiet < persist) begin
      quiet <= quiet + 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // fb edges in each frame of persist cycles
  // ---------------------------------------------------------------------------
  // Frames start on the first fb edge after the release, because the counters
  // start from reset with the loop and the synchroniser adds two cycles.
  logic [WIDTH-1:0] frame_cycle;
  logic [WIDTH-1:0] frame_edges;
  logic [WIDTH-1:0] edges_now;
  logic             frame_started;
  logic             frame_ok;

  assign edges_now = frame_edges + WIDTH'(fb_step);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      frame_cycle   <= '0;
      frame_edges   <= '0;
      frame_started <= 1'b0;
      frame_ok      <= 1'b0;
    end else if (!enable) begin
      frame_cycle   <= '0;
      frame_edges   <= '0;
      frame_started <= 1'b0;
      frame_ok      <= 1'b0;
    end else if (!frame_started) begin
      frame_started <= (fb_step != '0);
      frame_cycle   <= (fb_step != '0) ? WIDTH'(1) : '0;
      frame_edges   <= edges_now;
    end else if (frame_cycle == persist - 1'b1) begin
      frame_cycle <= '0;
      frame_edges <= '0;
      frame_ok    <= (edges_now + WIDTH'(EDGE_TOLERANCE) >= persist)
                     && (edges_now <= persist + WIDTH'(EDGE_TOLERANCE));
    end else begin
      frame_cycle <= frame_cycle + 1'b1;
      frame_edges <= edges_now;
    end
  end

  // ---------------------------------------------------------------------------
  // Hits in each hit window
  // ---------------------------------------------------------------------------
  logic [WIDTH-1:0] window_cycle;
  logic [WIDTH-1:0] window_hits;
  logic [WIDTH-1:0] hits_now;

  assign hits_now = window_hits + WIDTH'(hit);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_cycle <= '0;
      window_hits  <= '0;
    end else if (!enable || window_cycle == hit_window - 1'b1) begin
      window_cycle <= '0;
      window_hits  <= '0;
    end else begin
      window_cycle <= window_cycle + 1'b1;
      window_hits  <= hits_now;
    end
  end

  // ---------------------------------------------------------------------------
  // Lock and loss
  // ---------------------------------------------------------------------------
  // Hits count against lock only once it is set, so a phase step beyond half
  // a period delays the first lock instead of failing the calibration.
  assign lock_set = enable && (quiet >= persist) && frame_ok && in_window;
  assign loss     = enable && ((locked && hits_now > hit_limit) || !in_window);

endmodule
