# =============================================================================
# denim_logic.sdc : clocks and port timing of the logic
# =============================================================================

current_design denim_logic

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------
# ref_clk at 125 MHz
set ref_period 8.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# fb at its fastest, N = 31 with the oscillator at 4.5035 GHz (top of band 15
# at ff_n40C_1v89, extracted tuning table). The counters hold fb high for 8 of
# 15 program counts, 4.32 ns at 4.0 GHz (divider bench, ss_125C_1v71, commit
# a4693f6, schematic), scaled by 4.0 / 4.5035 here.
set fb_period 6.883
set fb_high   3.837
create_clock -name fb -period $fb_period -waveform [list 0 $fb_high] [get_ports fb]

# Only a Gray count and the reference monitor's flags cross between fb and
# ref_clk, each through two flops. rst_n leaves the fb flops asynchronously to
# fb, and a step it disturbs falls in the start-up wait, so its release is
# left untimed against fb. div_en is also cleared straight from the monitor's
# fb flop, a path that only matters once ref_clk has stopped.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb]

# Once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------
# Slow edges from the analog top
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
# The lock sampler takes hit_up and hit_dn on the falling ref edge and its
# bench reads them 3 ns later. The window monitor decides on the same edge and
# is given the same bound, 1 ns ahead of the logic's rising edge.
set_input_delay -clock ref_clk -clock_fall -max 3.0 [get_ports {hit_up hit_dn in_window}]
set_input_delay -clock ref_clk -clock_fall -min 0.0 [get_ports {hit_up hit_dn in_window}]

# residue stops once freeze has passed the counters' synchroniser, at most
# 7 ns (freeze's own budget), four counter clocks of at least 1.12 GHz and a
# flop after freeze is launched. The logic reads it four ref_clk cycles later,
# and only three are claimed here.
set_input_delay -clock ref_clk -max 11.0 [get_ports {residue[*]}]
set_input_delay -clock ref_clk -min 0.0 [get_ports {residue[*]}]
set_multicycle_path -setup 3 -from [get_ports {residue[*]}]
set_multicycle_path -hold  2 -from [get_ports {residue[*]}]

# Fabric side, 30% of the period each way because reg_addr selects reg_rdata
# without a register between them
set fabric_budget [expr {0.3 * $ref_period}]
set fabric_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock ref_clk -max $fabric_budget $fabric_inputs
set_input_delay -clock ref_clk -min 0.0 $fabric_inputs

# The tracker's range-end comparators are levels with no clock, taken
# through two flops
set_false_path -from [get_ports {track_lo track_hi}]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
# Codes, enables and window controls go to the analog top. They must settle
# inside the cycle that launched them, 1 ns ahead of the next rising edge for
# the route and the receivers (PFD enable, counter synchronisers, DACs).
set analog_outputs [get_ports {band[*] icp[*] preset[*] preset_en pfd_en p[*] s[*] cnt_rst_n freeze div_en
                               track_en track_rst}]
set_output_delay -clock ref_clk -max 1.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

set fabric_outputs [get_ports {reg_rdata[*] lock}]
set_output_delay -clock ref_clk -max $fabric_budget $fabric_outputs
set_output_delay -clock ref_clk -min 0.0 $fabric_outputs
