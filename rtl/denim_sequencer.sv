// =============================================================================
// denim_sequencer.sv : start-up, calibration steps, release and lock state
// =============================================================================

module denim_sequencer
  import denim_pkg::*;
#(
  parameter int STARTUP = STARTUP_CYCLES
) (
  input  logic                    ref_clk,
  input  logic                    rst_n,

  // control
  input  logic                    enable,
  input  logic                    n_select,
  input  logic                    start,
  input  logic                    auto_relock,
  input  logic                    band_override,
  input  logic [BAND_BITS-1:0]    band_value,
  input  logic                    preset_override,
  input  logic [PRESET_BITS-1:0]  preset_value,
  input  logic                    icp_override,
  input  logic [ICP_BITS-1:0]     icp_value,
  input  logic                    divider_override,
  input  logic [DIVIDER_BITS-1:0] program_value,
  input  logic [DIVIDER_BITS-1:0] swallow_value,
  input  logic [3:0]              timeout_us,

  // steps
  output logic                    band_start,
  input  logic                    band_done,
  input  logic [BAND_BITS-1:0]    band_trial,
  input  logic [BAND_BITS-1:0]    band_result,
  output logic                    voltage_start,
  input  logic                    voltage_done,
  input  logic [PRESET_BITS-1:0]  voltage_trial,
  input  logic [PRESET_BITS-1:0]  voltage_result,
  input  logic                    move_down,
  input  logic                    move_up,
  output logic                    end_start,
  input  logic                    end_done,
  input  logic [PRESET_BITS-1:0]  end_preset,
  input  logic                    below_bank,
  input  logic                    above_bank,
  output logic                    gain_start,
  input  logic                    gain_done,
  input  logic [PRESET_BITS-1:0]  gain_preset,
  input  logic                    gain_dividing,
  input  logic                    no_gain,
  input  logic [ICP_BITS-1:0]     pump_code,

  // lock detector
  input  logic                    lock_set,
  input  logic                    loss,
  output logic                    lock_enable,

  // status and codes
  output logic [3:0]              state,
  output logic                    locked,
  output logic                    lost,
  output logic                    cal_done,
  output logic                    cal_failed,
  output logic [2:0]              reason,
  output logic [BAND_BITS-1:0]    band,
  output logic [PRESET_BITS-1:0]  preset,
  output logic [PRESET_BITS-1:0]  lock_preset,
  output logic [ICP_BITS-1:0]     icp,
  output logic [DIVIDER_BITS-1:0] program_count,
  output logic [DIVIDER_BITS-1:0] swallow_count,
  output logic                    loop_closed,
  output logic                    long_window
);

  localparam int TIMER_BITS = 11;

  logic [3:0]             current;
  logic                   entering;
  logic                   retried;
  logic [TIMER_BITS-1:0]  timer;
  logic [TIMER_BITS-1:0]  timeout;
  logic [BAND_BITS-1:0]   band_q;
  logic [PRESET_BITS-1:0] preset_q;
  logic [ICP_BITS-1:0]    icp_q;

  // ---------------------------------------------------------------------------
  // Codes to the analog top
  // ---------------------------------------------------------------------------
  always_comb begin
    if (band_override) begin
      band = band_value;
    end else if (current == 4'(STATE_BAND)) begin
      band = band_trial;
    end else begin
      band = band_q;
    end

    case (current)
      4'(STATE_BAND):      preset = PRESET_BITS'(SEARCH_PRESET);
      4'(STATE_PRESET):    preset = voltage_trial;
      4'(STATE_END_CHECK): preset = end_preset;
      4'(STATE_GAIN):      preset = gain_preset;
      default:             preset = preset_override ? preset_value : preset_q;
    endcase

    icp = icp_override ? icp_value : icp_q;
  end

  assign lock_preset = preset_q;

  assign state       = (current == 4'(STATE_GAIN) && gain_dividing) ? 4'(STATE_TRIM) : current;
  assign long_window = (current == 4'(STATE_GAIN));
  assign lock_enable = loop_closed
                       && (current == 4'(STATE_ACQUIRE) || current == 4'(STATE_LOCKED));

  // ---------------------------------------------------------------------------
  // Time-out in cycles
  // ---------------------------------------------------------------------------
  // A table of the 16 products, read one cycle after the field changes and
  // long before the release uses it
  logic [TIMER_BITS-1:0] timeout_cycles [16];

  for (genvar us = 0; us < 16; us++) begin : timeout_entry
    assign timeout_cycles[us] = TIMER_BITS'(us * CYCLES_PER_US);
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      timeout <= '0;
    end else begin
      timeout <= timeout_cycles[timeout_us];
    end
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  logic begin_calibration;

  assign begin_calibration = enable && (start
                             || (current == 4'(STATE_STARTUP) && timer == '0)
                             || (current == 4'(STATE_LOCKED) && loss && auto_relock));

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      current       <= 4'(STATE_STARTUP);
      entering      <= 1'b0;
      retried       <= 1'b0;
      timer         <= TIMER_BITS'(STARTUP - 1);
      band_q        <= '0;
      preset_q      <= PRESET_BITS'(SEARCH_PRESET);
      icp_q         <= ICP_BITS'(ICP_NOMINAL);
      program_count <= DIVIDER_BITS'(PROGRAM);
      swallow_count <= CTRL_RESET[1] ? DIVIDER_BITS'(SWALLOW_N32) : DIVIDER_BITS'(SWALLOW_N31);
      locked        <= 1'b0;
      lost          <= 1'b0;
      cal_done      <= 1'b0;
      cal_failed    <= 1'b0;
      reason        <= '0;
      loop_closed   <= 1'b0;
      band_start    <= 1'b0;
      voltage_start <= 1'b0;
      end_start     <= 1'b0;
      gain_start    <= 1'b0;
    end else begin
      band_start    <= 1'b0;
      voltage_start <= 1'b0;
      end_start     <= 1'b0;
      gain_start    <= 1'b0;
      entering      <= 1'b0;

      if (!enable) begin
        current     <= 4'(STATE_IDLE);
        locked      <= 1'b0;
        loop_closed <= 1'b0;

      end else if (begin_calibration) begin
        current     <= 4'(STATE_BAND);
        entering    <= 1'b1;
        retried     <= 1'b0;
        locked      <= 1'b0;
        lost        <= 1'b0;
        cal_done    <= 1'b0;
        cal_failed  <= 1'b0;
        reason      <= '0;
        loop_closed <= 1'b0;
        if (divider_override) begin
          program_count <= program_value;
          swallow_count <= swallow_value;
        end else begin
          program_count <= DIVIDER_BITS'(PROGRAM);
          swallow_count <= n_select ? DIVIDER_BITS'(SWALLOW_N32) : DIVIDER_BITS'(SWALLOW_N31);
        end
        if (band_override) band_q <= band_value;
        if (preset_override) preset_q <= preset_value;

      end else begin
        case (current)
          4'(STATE_STARTUP): timer <= timer - 1'b1;

          // band search at the search preset
          4'(STATE_BAND): begin
            if (entering) begin
              if (band_override) begin
                current  <= 4'(STATE_PRESET);
                entering <= 1'b1;
              end else begin
                band_start <= 1'b1;
              end
            end else if (band_done) begin
              band_q   <= band_result;
              current  <= 4'(STATE_PRESET);
              entering <= 1'b1;
            end
          end

          // lock-voltage search, once more in the adjacent band
          4'(STATE_PRESET): begin
            if (entering) begin
              if (preset_override) begin
                current  <= 4'(STATE_END_CHECK);
                entering <= 1'b1;
              end else begin
                voltage_start <= 1'b1;
              end
            end else if (voltage_done) begin
              preset_q <= voltage_result;
              entering <= 1'b1;
              if (!band_override && !retried && move_down && band_q != '0) begin
                band_q  <= band_q - 1'b1;
                retried <= 1'b1;
              end else if (!band_override && !retried && move_up
                           && band_q != BAND_BITS'(BANDS - 1)) begin
                band_q  <= band_q + 1'b1;
                retried <= 1'b1;
              end else begin
                current <= 4'(STATE_END_CHECK);
              end
            end
          end

          4'(STATE_END_CHECK): begin
            if (entering) begin
              if (band_override) begin
                current  <= 4'(STATE_GAIN);
                entering <= 1'b1;
              end else begin
                end_start <= 1'b1;
              end
            end else if (end_done) begin
              if (below_bank || above_bank) begin
                current    <= 4'(STATE_FAILED);
                cal_done   <= 1'b1;
                cal_failed <= 1'b1;
                reason     <= below_bank ? 3'(REASON_BELOW_BANK) : 3'(REASON_ABOVE_BANK);
              end else begin
                current  <= 4'(STATE_GAIN);
                entering <= 1'b1;
              end
            end
          end

          // gain windows and pump trim, then release
          4'(STATE_GAIN): begin
            if (entering) begin
              if (icp_override) begin
                icp_q       <= icp_value;
                current     <= 4'(STATE_ACQUIRE);
                cal_done    <= 1'b1;
                loop_closed <= 1'b1;
                timer       <= timeout;
              end else begin
                gain_start <= 1'b1;
              end
            end else if (gain_done) begin
              if (no_gain) begin
                current    <= 4'(STATE_FAILED);
                cal_done   <= 1'b1;
                cal_failed <= 1'b1;
                reason     <= 3'(REASON_NO_GAIN);
              end else begin
                icp_q       <= pump_code;
                current     <= 4'(STATE_ACQUIRE);
                cal_done    <= 1'b1;
                loop_closed <= 1'b1;
                timer       <= timeout;
              end
            end
          end

          // A railed loop never qualifies lock and ends in the time-out
          4'(STATE_ACQUIRE): begin
            if (lock_set) begin
              current <= 4'(STATE_LOCKED);
              locked  <= 1'b1;
            end else if (timer == '0) begin
              current     <= 4'(STATE_FAILED);
              cal_failed  <= 1'b1;
              reason      <= 3'(REASON_TIMEOUT);
              loop_closed <= 1'b0;
            end else begin
              timer <= timer - 1'b1;
            end
          end

          4'(STATE_LOCKED): begin
            if (loss) begin
              current <= 4'(STATE_LOST);
              locked  <= 1'b0;
              lost    <= 1'b1;
            end
          end

          4'(STATE_IDLE): ;
          4'(STATE_LOST): ;
          4'(STATE_FAILED): ;
          default: current <= 4'(STATE_IDLE);
        endcase
      end
    end
  end

endmodule
