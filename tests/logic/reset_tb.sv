// =============================================================================
// reset_tb.sv : unknown outputs of the logic after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

  localparam int CYCLES = 3000;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic [3:0]  reg_addr = 4'h0;
  logic [15:0] reg_wdata = 16'h0;
  logic        reg_write = 1'b0;
  logic [3:0]  residue = 4'hF;
  logic        hit_up = 1'b0;
  logic        hit_dn = 1'b0;
  logic        in_window = 1'b1;
  logic        track_lo = 1'b0;
  logic        track_hi = 1'b0;

  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic [5:0]  icp;
  logic [3:0]  preset;
  logic        preset_en;
  logic        pfd_en;
  logic [3:0]  p;
  logic [3:0]  s;
  logic        cnt_rst_n;
  logic        freeze;
  logic        div_en;
  logic        lock;
  logic        track_en;
  logic        track_rst;

  denim_logic dut (.*);

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------
  // fb runs at a period unrelated to ref_clk, as it does on the chip
  always #4.0  ref_clk = ~ref_clk;
  always #3.73 fb = ~fb;

  // ---------------------------------------------------------------------------
  // Unknown bits on every output
  // ---------------------------------------------------------------------------
  logic [61:0] outputs;
  int          unknowns = 0;

  assign outputs = {reg_rdata, band, icp, preset, preset_en, pfd_en, p, s,
                    cnt_rst_n, freeze, div_en, lock, track_en, track_rst};

  task automatic count_unknowns();
    for (int i = 0; i < $bits(outputs); i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // The flops start unknown, reset is asserted, and every output is checked
  // from 1 ns into the reset onwards, on every register address in turn.
  initial begin
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b0;
    #1 count_unknowns();
    repeat (4) @(negedge ref_clk) count_unknowns();
    rst_n = 1'b1;

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge ref_clk);
      reg_addr = 4'(cycle);
      #1 count_unknowns();
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
