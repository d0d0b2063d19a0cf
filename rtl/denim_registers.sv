// =============================================================================
// denim_registers.sv : register port, control, overrides and read-back
// =============================================================================

module denim_registers
  import denim_pkg::*;
#(
  parameter int PERSIST_RESET = PERSIST_LOG2,
  parameter int WINDOW_RESET  = HIT_WINDOW_LOG2,
  parameter int LIMIT_RESET   = HIT_LIMIT_LOG2,
  parameter int TIMEOUT_RESET = TIMEOUT_US
) (
  input  logic                    ref_clk,
  input  logic                    rst_n,
  input  logic [3:0]              reg_addr,
  input  logic [15:0]             reg_wdata,
  input  logic                    reg_write,
  output logic [15:0]             reg_rdata,

  // control
  output logic                    enable,
  output logic                    n_select,
  output logic                    start,
  output logic                    auto_relock,

  // overrides
  output logic                    band_override,
  output logic [BAND_BITS-1:0]    band_value,
  output logic                    preset_override,
  output logic [PRESET_BITS-1:0]  preset_value,
  output logic                    icp_override,
  output logic [ICP_BITS-1:0]     icp_value,
  output logic                    divider_override,
  output logic [DIVIDER_BITS-1:0] program_value,
  output logic [DIVIDER_BITS-1:0] swallow_value,
  output logic [15:0]             lock_cfg,

  // read-back
  input  logic [3:0]              state,
  input  logic                    locked,
  input  logic                    lost,
  input  logic                    cal_done,
  input  logic                    cal_failed,
  input  logic [2:0]              reason,
  input  logic [BAND_BITS-1:0]    band,
  input  logic [PRESET_BITS-1:0]  preset,
  input  logic [ICP_BITS-1:0]     icp,
  input  logic [DIVIDER_BITS-1:0] program_count,
  input  logic [DIVIDER_BITS-1:0] swallow_count,
  input  logic [EDGE_BITS-1:0]    edges,
  input  logic [DIVIDER_BITS-1:0] residue,

  // events, held in STATUS until written with 1
  input  logic                    window_exit,
  input  logic                    track_low,
  input  logic                    track_high,
  input  logic                    ref_stop
);

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------
  logic write_ctrl;

  assign write_ctrl = reg_write && (reg_addr == 4'(ADDR_CTRL));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable           <= CTRL_RESET[0];
      n_select         <= CTRL_RESET[1];
      auto_relock      <= CTRL_RESET[3];
      start            <= 1'b0;
      band_override    <= 1'b0;
      band_value       <= '0;
      preset_override  <= 1'b0;
      preset_value     <= '0;
      icp_override     <= 1'b0;
      icp_value        <= '0;
      divider_override <= 1'b0;
      program_value    <= '0;
      swallow_value    <= '0;
      lock_cfg         <= {4'(TIMEOUT_RESET), 4'(LIMIT_RESET), 4'(WINDOW_RESET), 4'(PERSIST_RESET)};
    end else begin
      start <= write_ctrl && reg_wdata[2] && reg_wdata[0];

      if (reg_write) begin
        case (reg_addr)
          4'(ADDR_CTRL): begin
            enable      <= reg_wdata[0];
            n_select    <= reg_wdata[1];
            auto_relock <= reg_wdata[3];
          end
          4'(ADDR_BAND): begin
            band_override <= reg_wdata[OVERRIDE_BIT];
            band_value    <= reg_wdata[BAND_BITS-1:0];
          end
          4'(ADDR_PRESET): begin
            preset_override <= reg_wdata[OVERRIDE_BIT];
            preset_value    <= reg_wdata[PRESET_BITS-1:0];
          end
          4'(ADDR_ICP): begin
            icp_override <= reg_wdata[OVERRIDE_BIT];
            icp_value    <= reg_wdata[ICP_BITS-1:0];
          end
          4'(ADDR_DIVIDER): begin
            divider_override <= reg_wdata[OVERRIDE_BIT];
            program_value    <= reg_wdata[7:4];
            swallow_value    <= reg_wdata[3:0];
          end
          4'(ADDR_LOCK_CFG): lock_cfg <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Sticky events
  // ---------------------------------------------------------------------------
  // A bit written with 1 stays set while its event is still present
  logic       write_status;
  logic [3:0] clear;
  logic [3:0] events;
  logic [3:0] sticky;

  assign write_status = reg_write && (reg_addr == 4'(ADDR_STATUS));
  assign clear        = write_status ? reg_wdata[14:11] : 4'b0;
  assign events       = {ref_stop, track_high, track_low, window_exit};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sticky <= '0;
    end else begin
      sticky <= (sticky & ~clear) | events;
    end
  end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------
  always_comb begin
    case (reg_addr)
      4'(ADDR_CTRL):     reg_rdata = {12'b0, auto_relock, 1'b0, n_select, enable};
      4'(ADDR_STATUS):   reg_rdata = {1'b0, sticky, reason, cal_failed, cal_done, lost, locked, state};
      4'(ADDR_BAND):     reg_rdata = {7'b0, band_override, 4'b0, band};
      4'(ADDR_PRESET):   reg_rdata = {7'b0, preset_override, 4'b0, preset};
      4'(ADDR_ICP):      reg_rdata = {7'b0, icp_override, 2'b0, icp};
      4'(ADDR_DIVIDER):  reg_rdata = {7'b0, divider_override, program_count, swallow_count};
      4'(ADDR_LOCK_CFG): reg_rdata = lock_cfg;
      4'(ADDR_COUNT):    reg_rdata = {edges, residue};
      default:           reg_rdata = '0;
    endcase
  end

endmodule
