// =============================================================================
// denim_end_check.sv : end band counted at the ladder ends
// =============================================================================

module denim_end_check
  import denim_pkg::*;
(
  input  logic                   ref_clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [BAND_BITS-1:0]   band,
  input  logic                   count_valid,
  input  logic [COUNT_BITS-1:0]  count,
  input  logic [COUNT_BITS-1:0]  target,
  output logic                   request,
  output logic [PRESET_BITS-1:0] preset,
  output logic                   done,
  output logic                   below_bank,
  output logic                   above_bank
);

  logic bottom;
  logic busy;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      bottom     <= 1'b0;
      busy       <= 1'b0;
      request    <= 1'b0;
      done       <= 1'b0;
      below_bank <= 1'b0;
      above_bank <= 1'b0;
    end else begin
      request <= 1'b0;
      done    <= 1'b0;

      if (start) begin
        below_bank <= 1'b0;
        above_bank <= 1'b0;
        bottom     <= (band == '0);
        if (band == '0 || band == BAND_BITS'(BANDS - 1)) begin
          busy    <= 1'b1;
          request <= 1'b1;
        end else begin
          done <= 1'b1;
        end
      end else if (busy && count_valid) begin
        busy       <= 1'b0;
        done       <= 1'b1;
        below_bank <= bottom && (count > target);
        above_bank <= !bottom && (count < target);
      end
    end
  end

  // Bottom band at VDD/4, top band at 3VDD/4
  assign preset = bottom ? '0 : PRESET_BITS'(PRESET_CODES - 1);

endmodule
