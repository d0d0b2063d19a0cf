// =============================================================================
// denim_logic.sv : calibration and lock logic of the Denim-Tank PLL
// =============================================================================

module denim_logic
  import denim_pkg::*;
#(
  parameter int SEARCH_WINDOW     = SEARCH_CYCLES,
  parameter int GAIN_WINDOW       = GAIN_CYCLES,
  parameter int STARTUP           = STARTUP_CYCLES,
  parameter int LOCK_PERSIST_LOG2 = PERSIST_LOG2,
  parameter int LOCK_WINDOW_LOG2  = HIT_WINDOW_LOG2,
  parameter int LOCK_LIMIT_LOG2   = HIT_LIMIT_LOG2,
  parameter int LOCK_TIMEOUT_US   = TIMEOUT_US
) (
  input  logic        ref_clk,
  input  logic        rst_n,

  // register port
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  // oscillator, pump and preset
  output logic [3:0]  band,
  output logic [5:0]  icp,
  output logic [3:0]  preset,
  output logic        preset_en,
  output logic        pfd_en,

  // divider and counters
  output logic [3:0]  p,
  output logic [3:0]  s,
  output logic        cnt_rst_n,
  output logic        freeze,
  input  logic        fb,
  input  logic [3:0]  residue,

  // lock
  input  logic        hit_up,
  input  logic        hit_dn,
  input  logic        in_window,
  output logic        div_en,
  output logic        lock,

  // temperature tracker
  input  logic        track_lo,
  input  logic        track_hi,
  output logic        track_en,
  output logic        track_rst
);

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  logic                    enable;
  logic                    n_select;
  logic                    start;
  logic                    auto_relock;
  logic                    band_override;
  logic [BAND_BITS-1:0]    band_value;
  logic                    preset_override;
  logic [PRESET_BITS-1:0]  preset_value;
  logic                    icp_override;
  logic [ICP_BITS-1:0]     icp_value;
  logic                    divider_override;
  logic [DIVIDER_BITS-1:0] program_value;
  logic [DIVIDER_BITS-1:0] swallow_value;
  logic [15:0]             lock_cfg;

  logic [3:0]              state;
  logic                    locked;
  logic                    lost;
  logic                    cal_done;
  logic                    cal_failed;
  logic [2:0]              reason;
  logic [EDGE_BITS-1:0]    edges;
  logic [DIVIDER_BITS-1:0] residue_q;
  logic                    window_exit;
  logic                    track_low;
  logic                    track_high;
  logic                    ref_stop;

  denim_registers #(
    .PERSIST_RESET (LOCK_PERSIST_LOG2),
    .WINDOW_RESET  (LOCK_WINDOW_LOG2),
    .LIMIT_RESET   (LOCK_LIMIT_LOG2),
    .TIMEOUT_RESET (LOCK_TIMEOUT_US)
  ) registers (
    .ref_clk          (ref_clk),
    .rst_n            (rst_n),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_write        (reg_write),
    .reg_rdata        (reg_rdata),
    .enable           (enable),
    .n_select         (n_select),
    .start            (start),
    .auto_relock      (auto_relock),
    .band_override    (band_override),
    .band_value       (band_value),
    .preset_override  (preset_override),
    .preset_value     (preset_value),
    .icp_override     (icp_override),
    .icp_value        (icp_value),
    .divider_override (divider_override),
    .program_value    (program_value),
    .swallow_value    (swallow_value),
    .lock_cfg         (lock_cfg),
    .state            (state),
    .locked           (locked),
    .lost             (lost),
    .cal_done         (cal_done),
    .cal_failed       (cal_failed),
    .reason           (reason),
    .band             (band),
    .preset           (preset),
    .icp              (icp),
    .program_count    (p),
    .swallow_count    (s),
    .edges            (edges),
    .residue          (residue_q),
    .window_exit      (window_exit),
    .track_low        (track_low),
    .track_high       (track_high),
    .ref_stop         (ref_stop)
  );

  // ---------------------------------------------------------------------------
  // Frequency counter
  // ---------------------------------------------------------------------------
  logic                  request;
  logic                  count_valid;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] error;
  logic                  slow;
  logic [1:0]            fb_step;
  logic                  loop_closed;
  logic                  long_window;
  logic [COUNT_BITS-1:0] target;

  assign target = COUNT_BITS'(SEARCH_WINDOW) * COUNT_BITS'(p);

  denim_freq_counter freq_counter (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .fb            (fb),
    .residue       (residue),
    .program_count (p),
    .request       (request),
    .window_cycles (long_window ? CYCLE_BITS'(GAIN_WINDOW) : CYCLE_BITS'(SEARCH_WINDOW)),
    .target        (target),
    .run_free      (loop_closed),
    .cnt_rst_n     (cnt_rst_n),
    .freeze        (freeze),
    .done          (count_valid),
    .count         (count),
    .error         (error),
    .slow          (slow),
    .edges         (edges),
    .residue_q     (residue_q),
    .fb_step       (fb_step)
  );

  // ---------------------------------------------------------------------------
  // Calibration steps
  // ---------------------------------------------------------------------------
  logic                   band_start;
  logic                   band_request;
  logic [BAND_BITS-1:0]   band_trial;
  logic                   band_done;
  logic [BAND_BITS-1:0]   band_result;

  denim_band_search band_search (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (band_start),
    .count_valid (count_valid),
    .error       (error),
    .slow        (slow),
    .request     (band_request),
    .band        (band_trial),
    .done        (band_done),
    .result      (band_result)
  );

  logic                   voltage_start;
  logic                   voltage_request;
  logic [PRESET_BITS-1:0] voltage_trial;
  logic                   voltage_done;
  logic [PRESET_BITS-1:0] voltage_result;
  logic                   move_down;
  logic                   move_up;

  denim_voltage_search voltage_search (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (voltage_start),
    .count_valid (count_valid),
    .error       (error),
    .slow        (slow),
    .request     (voltage_request),
    .preset      (voltage_trial),
    .done        (voltage_done),
    .result      (voltage_result),
    .move_down   (move_down),
    .move_up     (move_up)
  );

  logic                   end_start;
  logic                   end_request;
  logic [PRESET_BITS-1:0] end_preset;
  logic                   end_done;
  logic                   below_bank;
  logic                   above_bank;

  denim_end_check end_check (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (end_start),
    .band        (band),
    .count_valid (count_valid),
    .count       (count),
    .target      (target),
    .request     (end_request),
    .preset      (end_preset),
    .done        (end_done),
    .below_bank  (below_bank),
    .above_bank  (above_bank)
  );

  logic [PRESET_BITS-1:0] lock_preset;
  logic                   gain_start;
  logic                   gain_request;
  logic [PRESET_BITS-1:0] gain_preset;
  logic                   gain_dividing;
  logic                   gain_done;
  logic                   no_gain;
  logic [ICP_BITS-1:0]    pump_code;

  denim_gain_trim gain_trim (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (gain_start),
    .lock_preset (lock_preset),
    .count_valid (count_valid),
    .count       (count),
    .request     (gain_request),
    .preset      (gain_preset),
    .dividing    (gain_dividing),
    .done        (gain_done),
    .no_gain     (no_gain),
    .pump_code   (pump_code)
  );

  assign request = band_request || voltage_request || end_request || gain_request;

  // ---------------------------------------------------------------------------
  // Lock detector
  // ---------------------------------------------------------------------------
  logic lock_enable;
  logic lock_set;
  logic loss;
  logic lock_loss;

  denim_lock_detect lock_detect (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .enable       (lock_enable),
    .locked       (locked),
    .hit_up       (hit_up),
    .hit_dn       (hit_dn),
    .in_window    (in_window),
    .fb_step      (fb_step),
    .persist_log2 (lock_cfg[3:0]),
    .window_log2  (lock_cfg[7:4]),
    .limit_log2   (lock_cfg[11:8]),
    .lock_set     (lock_set),
    .loss         (loss),
    .window_exit  (window_exit)
  );

  // ---------------------------------------------------------------------------
  // Reference-activity check
  // ---------------------------------------------------------------------------
  // A reference that stops while locked is a loss once it returns
  logic ref_stopped;

  denim_ref_monitor ref_monitor (
    .ref_clk   (ref_clk),
    .fb        (fb),
    .rst_n     (rst_n),
    .enabled   (locked),
    .stopped   (ref_stopped),
    .stop_seen (ref_stop)
  );

  assign lock_loss = loss || ref_stop;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  denim_sequencer #(.STARTUP(STARTUP)) sequencer (
    .ref_clk          (ref_clk),
    .rst_n            (rst_n),
    .enable           (enable),
    .n_select         (n_select),
    .start            (start),
    .auto_relock      (auto_relock),
    .band_override    (band_override),
    .band_value       (band_value),
    .preset_override  (preset_override),
    .preset_value     (preset_value),
    .icp_override     (icp_override),
    .icp_value        (icp_value),
    .divider_override (divider_override),
    .program_value    (program_value),
    .swallow_value    (swallow_value),
    .timeout_us       (lock_cfg[15:12]),
    .band_start       (band_start),
    .band_done        (band_done),
    .band_trial       (band_trial),
    .band_result      (band_result),
    .voltage_start    (voltage_start),
    .voltage_done     (voltage_done),
    .voltage_trial    (voltage_trial),
    .voltage_result   (voltage_result),
    .move_down        (move_down),
    .move_up          (move_up),
    .end_start        (end_start),
    .end_done         (end_done),
    .end_preset       (end_preset),
    .below_bank       (below_bank),
    .above_bank       (above_bank),
    .gain_start       (gain_start),
    .gain_done        (gain_done),
    .gain_preset      (gain_preset),
    .gain_dividing    (gain_dividing),
    .no_gain          (no_gain),
    .pump_code        (pump_code),
    .lock_set         (lock_set),
    .loss             (lock_loss),
    .lock_enable      (lock_enable),
    .state            (state),
    .locked           (locked),
    .lost             (lost),
    .cal_done         (cal_done),
    .cal_failed       (cal_failed),
    .reason           (reason),
    .band             (band),
    .preset           (preset),
    .lock_preset      (lock_preset),
    .icp              (icp),
    .program_count    (p),
    .swallow_count    (s),
    .loop_closed      (loop_closed),
    .long_window      (long_window)
  );

  // ---------------------------------------------------------------------------
  // Tracker control and range ends
  // ---------------------------------------------------------------------------
  // vtrack sits at VDD/2 from reset and through every calibration, holds from
  // the release and integrates while locked. track_lo and track_hi come from
  // the tracker's own comparators, asynchronous to ref_clk. They count only
  // while the tracker runs, because vtrack starts discharged at power-up.
  logic [1:0] track_lo_sync;
  logic [1:0] track_hi_sync;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      track_rst     <= 1'b1;
      track_lo_sync <= '0;
      track_hi_sync <= '0;
    end else begin
      track_rst     <= !(state == 4'(STATE_ACQUIRE) || state == 4'(STATE_LOCKED)
                         || state == 4'(STATE_LOST));
      track_lo_sync <= {track_lo_sync[0], track_lo};
      track_hi_sync <= {track_hi_sync[0], track_hi};
    end
  end

  assign track_en   = locked;
  assign track_low  = track_lo_sync[1] && locked;
  assign track_high = track_hi_sync[1] && locked;

  // ---------------------------------------------------------------------------
  // Loop and output enables
  // ---------------------------------------------------------------------------
  // div_en is cleared straight from the fb side, because nothing clocked by
  // ref_clk moves while the reference is stopped.
  assign preset_en = !loop_closed;
  assign pfd_en    = loop_closed;
  assign lock      = locked;
  assign div_en    = locked && !ref_stopped;

endmodule
