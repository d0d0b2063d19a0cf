// =============================================================================
// denim_lock_detect.sv : PFD hit indicator, fb edge frame and window filter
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
  output logic       loss,
  output logic       window_exit
);

  localparam int WIDTH       = 17;
  localparam int FILTER_BITS = $clog2(WINDOW_FILTER + 1);

  // ---------------------------------------------------------------------------
  // Inputs and limits
  // ---------------------------------------------------------------------------
  // The analog top samples hit_up, hit_dn and in_window on the falling edge
  // and they arrive 1 ns ahead of the rising one, so they are registered
  // before any logic. The limits follow the configuration one cycle late.
  logic             hit;
  logic             in_window_q;
  logic [3:0]       persist_log2_q;
  logic [WIDTH-1:0] persist;
  logic [WIDTH-1:0] persist_last;
  logic [WIDTH-1:0] edges_low;
  logic [WIDTH-1:0] edges_high;
  logic [WIDTH-1:0] window_last;
  logic [WIDTH-1:0] hit_limit;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      hit            <= 1'b0;
      in_window_q    <= 1'b0;
      persist_log2_q <= '0;
      persist        <= '0;
      persist_last   <= '0;
      edges_low      <= '0;
      edges_high     <= '0;
      window_last    <= '0;
      hit_limit      <= '0;
    end else begin
      hit            <= hit_up || hit_dn;
      in_window_q    <= in_window;
      persist_log2_q <= persist_log2;
      persist        <= WIDTH'(1) << persist_log2;
      persist_last   <= (WIDTH'(1) << persist_log2) - 1'b1;
      edges_low      <= (WIDTH'(1) << persist_log2) - WIDTH'(EDGE_TOLERANCE);
      edges_high     <= (WIDTH'(1) << persist_log2) + WIDTH'(EDGE_TOLERANCE);
      window_last    <= (WIDTH'(1) << window_log2) - 1'b1;
      hit_limit      <= WIDTH'(1) << limit_log2;
    end
  end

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
  // start from reset with the loop and the edge step lags fb by three cycles.
  // A frame's total is judged in the cycle after it closes. A new persistence
  // in LOCK_CFG starts a new frame, so that a frame is never judged on a
  // length it did not run, which would latch a loss while locked.
  logic [WIDTH-1:0] frame_cycle;
  logic [WIDTH-1:0] frame_edges;
  logic [WIDTH-1:0] frame_total;
  logic [WIDTH-1:0] edges_now;
  logic             frame_started;
  logic             frame_closed;
  logic             frame_in_range;
  logic             frame_ok;
  logic             frame_miss;
  logic             frame_restart;

  assign frame_restart  = (persist_log2 != persist_log2_q);
  assign edges_now      = frame_edges + WIDTH'(fb_step);
  assign frame_in_range = (frame_total >= edges_low) && (frame_total <= edges_high);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      frame_cycle   <= '0;
      frame_edges   <= '0;
      frame_total   <= '0;
      frame_started <= 1'b0;
      frame_closed  <= 1'b0;
      frame_ok      <= 1'b0;
      frame_miss    <= 1'b0;
    end else if (!enable) begin
      frame_cycle   <= '0;
      frame_edges   <= '0;
      frame_total   <= '0;
      frame_started <= 1'b0;
      frame_closed  <= 1'b0;
      frame_ok      <= 1'b0;
      frame_miss    <= 1'b0;
    end else if (frame_restart) begin
      frame_cycle   <= '0;
      frame_edges   <= '0;
      frame_started <= 1'b0;
      frame_closed  <= 1'b0;
      frame_miss    <= 1'b0;
    end else begin
      frame_closed <= 1'b0;
      frame_miss   <= frame_closed && !frame_in_range;
      if (frame_closed) begin
        frame_ok <= frame_in_range;
      end

      if (!frame_started) begin
        frame_started <= (fb_step != '0);
        frame_cycle   <= (fb_step != '0) ? WIDTH'(1) : '0;
        frame_edges   <= edges_now;
      end else if (frame_cycle == persist_last) begin
        frame_cycle  <= '0;
        frame_edges  <= '0;
        frame_total  <= edges_now;
        frame_closed <= 1'b1;
      end else begin
        frame_cycle <= frame_cycle + 1'b1;
        frame_edges <= edges_now;
      end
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
    end else if (!enable || window_cycle == window_last) begin
      window_cycle <= '0;
      window_hits  <= '0;
    end else begin
      window_cycle <= window_cycle + 1'b1;
      window_hits  <= hits_now;
    end
  end

  // ---------------------------------------------------------------------------
  // Window filter
  // ---------------------------------------------------------------------------
  // Consecutive low samples, held at the filter count until in_window returns,
  // so an exit is reported once however long it lasts.
  logic [FILTER_BITS-1:0] window_lows;
  logic                   exit_now;

  assign exit_now = enable && !in_window_q && window_lows == FILTER_BITS'(WINDOW_FILTER - 1);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_lows <= '0;
    end else if (!enable || in_window_q) begin
      window_lows <= '0;
    end else if (window_lows != FILTER_BITS'(WINDOW_FILTER)) begin
      window_lows <= window_lows + 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Lock, loss and warning
  // ---------------------------------------------------------------------------
  // Hits and frames count against lock only once it is set, so a phase step
  // beyond half a period delays the first lock instead of failing the
  // calibration. A window exit is only a warning. The decisions are
  // registered ahead of the sequencer.
  logic lock_now;
  logic loss_now;

  assign lock_now = enable && (quiet >= persist) && frame_ok && in_window_q;
  assign loss_now = enable && locked && (hits_now > hit_limit || frame_miss);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_set    <= 1'b0;
      loss        <= 1'b0;
      window_exit <= 1'b0;
    end else begin
      lock_set    <= lock_now;
      loss        <= loss_now;
      window_exit <= exit_now;
    end
  end

endmodule
