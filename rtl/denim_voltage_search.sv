// =============================================================================
// denim_voltage_search.sv : lock preset search and drift reserve check
// =============================================================================

module denim_voltage_search
  import denim_pkg::*;
(
  input  logic                   ref_clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   count_valid,
  input  logic [COUNT_BITS-1:0]  error,
  input  logic                   slow,
  output logic                   request,
  output logic [PRESET_BITS-1:0] preset,
  output logic                   done,
  output logic [PRESET_BITS-1:0] result,
  output logic                   move_down,
  output logic                   move_up
);

  denim_successive_search #(.WIDTH(PRESET_BITS)) search (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (start),
    .count_valid (count_valid),
    .error       (error),
    .slow        (slow),
    .request     (request),
    .trial       (preset),
    .done        (done),
    .result      (result)
  );

  // Lock presets inside the drift reserve ask for the adjacent band
  assign move_down = (result < PRESET_BITS'(RESERVE_CODES));
  assign move_up   = (result > PRESET_BITS'(PRESET_CODES - 1 - RESERVE_CODES));

endmodule
