// =============================================================================
// denim_band_search.sv : band nearest the target at the search preset
// =============================================================================

module denim_band_search
  import denim_pkg::*;
(
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  count_valid,
  input  logic [COUNT_BITS-1:0] error,
  input  logic                  slow,
  output logic                  request,
  output logic [BAND_BITS-1:0]  band,
  output logic                  done,
  output logic [BAND_BITS-1:0]  result
);

  denim_successive_search #(.WIDTH(BAND_BITS)) search (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (start),
    .count_valid (count_valid),
    .error       (error),
    .slow        (slow),
    .request     (request),
    .trial       (band),
    .done        (done),
    .result      (result)
  );

endmodule
