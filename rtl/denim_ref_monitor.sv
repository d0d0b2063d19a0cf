// =============================================================================
// denim_ref_monitor.sv : reference-activity check clocked by fb
// =============================================================================

module denim_ref_monitor
  import denim_pkg::*;
(
  input  logic ref_clk,
  input  logic fb,
  input  logic rst_n,
  input  logic enabled,
  output logic stopped,
  output logic stop_seen
);

  localparam int EDGE_COUNT_BITS = $clog2(REF_STOP_EDGES + 1);

  // ---------------------------------------------------------------------------
  // Reference toggle
  // ---------------------------------------------------------------------------
  logic toggle;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle <= 1'b0;
    end else begin
      toggle <= !toggle;
    end
  end

  // ---------------------------------------------------------------------------
  // fb edges without a toggle
  // ---------------------------------------------------------------------------
  // Everything else in the logic stops with ref_clk, so this part runs on fb,
  // which keeps running as vctrl falls. Once set, stopped holds until the
  // reference toggles again and the enable it gates has fallen, so div_en
  // never pulses while the ref_clk side latches the loss.
  logic [2:0]                 toggle_sync;
  logic [1:0]                 enabled_sync;
  logic [EDGE_COUNT_BITS-1:0] quiet_edges;
  logic                       toggled;

  assign toggled = toggle_sync[2] ^ toggle_sync[1];

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      toggle_sync  <= '0;
      enabled_sync <= '0;
      quiet_edges  <= '0;
      stopped      <= 1'b0;
    end else begin
      toggle_sync  <= {toggle_sync[1:0], toggle};
      enabled_sync <= {enabled_sync[0], enabled};

      if (toggled) begin
        quiet_edges <= '0;
      end else if (quiet_edges != EDGE_COUNT_BITS'(REF_STOP_EDGES)) begin
        quiet_edges <= quiet_edges + 1'b1;
      end

      if (!toggled && quiet_edges == EDGE_COUNT_BITS'(REF_STOP_EDGES - 1)) begin
        stopped <= 1'b1;
      end else if (toggled && !enabled_sync[1]) begin
        stopped <= 1'b0;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Back into ref_clk
  // ---------------------------------------------------------------------------
  // stopped is still high at the first returning reference edge, because it
  // can only fall three fb edges after a toggle, so the first flop takes a
  // settled level.
  logic [1:0] stop_sync;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      stop_sync <= '0;
    end else begin
      stop_sync <= {stop_sync[0], stopped};
    end
  end

  assign stop_seen = stop_sync[1];

endmodule
