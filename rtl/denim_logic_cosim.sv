// =============================================================================
// denim_logic_cosim.sv : logic with preset codes for ngspice d_cosim
// =============================================================================

module denim_logic_cosim
  import denim_pkg::*;
#(
  parameter int BAND              = 8,
  parameter int PRESET            = SEARCH_PRESET,
  parameter int ICP               = ICP_NOMINAL,
  parameter int N                 = 32,
  parameter int LOCK_PERSIST_LOG2 = 4,
  parameter int LOCK_WINDOW_LOG2  = 3,
  parameter int LOCK_LIMIT_LOG2   = 1,
  parameter int LOCK_TIMEOUT_US   = TIMEOUT_US
) (
  // ref_clk rst_n fb residue[3:0] hit_up hit_dn in_window track_lo track_hi
  input  logic [11:0] inputs,
  // band[3:0] icp[5:0] preset[3:0] preset_en pfd_en p[3:0] s[3:0]
  // cnt_rst_n freeze div_en lock track_en track_rst
  output logic [29:0] outputs
);

  // vlnggen reorders the ports of the top, so each direction is one vector,
  // listed most significant bit first on the d_cosim instance.
  localparam int WRITES = 4;

  logic        ref_clk;
  logic        rst_n;
  logic        fb;
  logic [3:0]  residue;
  logic        hit_up;
  logic        hit_dn;
  logic        in_window;
  logic        track_lo;
  logic        track_hi;

  assign {ref_clk, rst_n, fb, residue, hit_up, hit_dn, in_window, track_lo, track_hi} = inputs;

  // ---------------------------------------------------------------------------
  // Bring-up writes
  // ---------------------------------------------------------------------------
  // The three overrides and a start reach the register port in the first
  // cycles after reset, before the start-up wait ends, so the sequencer skips
  // every search and releases the loop at once with the given codes.
  logic [2:0]  write_index;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_write;

  // Nothing reads the registers back in co-simulation
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      write_index <= '0;
    end else if (write_index != 3'(WRITES)) begin
      write_index <= write_index + 1'b1;
    end
  end

  always_comb begin
    reg_write = (write_index != 3'(WRITES));
    case (write_index)
      3'd0:    begin reg_addr = 4'(ADDR_BAND);   reg_wdata = 16'(1 << OVERRIDE_BIT) | 16'(BAND);   end
      3'd1:    begin reg_addr = 4'(ADDR_PRESET); reg_wdata = 16'(1 << OVERRIDE_BIT) | 16'(PRESET); end
      3'd2:    begin reg_addr = 4'(ADDR_ICP);    reg_wdata = 16'(1 << OVERRIDE_BIT) | 16'(ICP);    end
      default: begin reg_addr = 4'(ADDR_CTRL);   reg_wdata = (N == 32) ? 16'h7 : 16'h5;            end
    endcase
  end

  // ---------------------------------------------------------------------------
  // Logic
  // ---------------------------------------------------------------------------
  logic [3:0] band;
  logic [5:0] icp;
  logic [3:0] preset;
  logic       preset_en;
  logic       pfd_en;
  logic [3:0] p;
  logic [3:0] s;
  logic       cnt_rst_n;
  logic       freeze;
  logic       div_en;
  logic       lock;
  logic       track_en;
  logic       track_rst;

  denim_logic #(
    .STARTUP           (2 * WRITES),
    .LOCK_PERSIST_LOG2 (LOCK_PERSIST_LOG2),
    .LOCK_WINDOW_LOG2  (LOCK_WINDOW_LOG2),
    .LOCK_LIMIT_LOG2   (LOCK_LIMIT_LOG2),
    .LOCK_TIMEOUT_US   (LOCK_TIMEOUT_US)
  ) logic_top (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_write (reg_write),
    .reg_rdata (reg_rdata),
    .band      (band),
    .icp       (icp),
    .preset    (preset),
    .preset_en (preset_en),
    .pfd_en    (pfd_en),
    .p         (p),
    .s         (s),
    .cnt_rst_n (cnt_rst_n),
    .freeze    (freeze),
    .fb        (fb),
    .residue   (residue),
    .hit_up    (hit_up),
    .hit_dn    (hit_dn),
    .in_window (in_window),
    .div_en    (div_en),
    .lock      (lock),
    .track_lo  (track_lo),
    .track_hi  (track_hi),
    .track_en  (track_en),
    .track_rst (track_rst)
  );

  assign outputs = {band, icp, preset, preset_en, pfd_en, p, s, cnt_rst_n, freeze, div_en, lock,
                    track_en, track_rst};

endmodule
