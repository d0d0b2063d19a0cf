// =============================================================================
// denim_pkg.sv : counts, spans and trim constant of the logic
// =============================================================================

// Some counts serve the Python model and the benches only.
/* verilator lint_off UNUSEDPARAM */
package denim_pkg;

  // ---------------------------------------------------------------------------
  // Frequency plan
  // ---------------------------------------------------------------------------
  localparam int  REF_HZ               = 125_000_000;
  localparam int  PROGRAM              = 15;
  localparam int  SWALLOW_N31          = 1;
  localparam int  SWALLOW_N32          = 2;
  localparam int  DIVIDER_BITS         = 4;

  // ---------------------------------------------------------------------------
  // Codes
  // ---------------------------------------------------------------------------
  localparam int  BAND_BITS            = 4;
  localparam int  BANDS                = 16;
  localparam int  PRESET_BITS          = 4;
  localparam int  PRESET_CODES         = 16;
  localparam int  PRESET_STEPS_PER_VDD = 30;
  localparam int  PRESET_BASE_PER_VDD  = 4;
  localparam int  ICP_BITS             = 6;
  // Code 16 is the lowest at which the pump holds its static phase error at
  // the fast corner, so the floor sits there. The trim asks for 16 to 20 at
  // that corner, and for 15 only at 300 MHz/V and 1.89 V, which code 16 serves.
  localparam int  ICP_MIN              = 16;
  localparam int  ICP_MAX              = 61;
  localparam int  ICP_NOMINAL          = 32;

  // The band search runs at 0.42 VDD, below the middle of the window. Cold on
  // the slow corner the varactor flattens above VDD/2, and a search there
  // chose bands that lock in the flat part at 37 MHz/V.
  localparam int  SEARCH_PRESET        = 5;

  // Four codes keep the lock voltage 0.2 V inside the window down to 1.71 V.
  localparam int  RESERVE_CODES        = 4;
  localparam int  BAND_RETRIES         = 1;
  localparam int  SPAN_CODES           = 2;

  // ---------------------------------------------------------------------------
  // Windows, in reference cycles
  // ---------------------------------------------------------------------------
  localparam int  STARTUP_CYCLES       = 250;
  localparam int  SEARCH_CYCLES        = 64;
  localparam int  GAIN_CYCLES          = 512;
  localparam int  SETTLE_CYCLES        = 32;
  localparam int  CAPTURE_CYCLES       = 4;
  localparam int  PIPELINE_CYCLES      = 3;
  localparam int  DECIDE_CYCLES        = 2;
  localparam int  STEP_CYCLES          = 3;
  localparam int  SKIP_CYCLES          = 3;
  localparam int  TRIM_CYCLES          = 18;
  localparam int  LOCK_LATENCY_CYCLES  = 8;
  localparam int  CYCLE_BITS           = 10;
  localparam int  GRAY_BITS            = 4;
  localparam int  EDGE_BITS            = 12;
  localparam int  COUNT_BITS           = 16;

  // ---------------------------------------------------------------------------
  // Lock detector
  // ---------------------------------------------------------------------------
  localparam int  HIT_WINDOW_LOG2      = 6;
  localparam int  HIT_LIMIT_LOG2       = 4;
  localparam int  PERSIST_LOG2         = 8;
  localparam int  EDGE_TOLERANCE       = 1;
  localparam int  TIMEOUT_US           = 10;
  localparam int  CYCLES_PER_US        = 125;
  localparam int  HIT_WINDOW           = 2 ** HIT_WINDOW_LOG2;
  localparam int  HIT_LIMIT            = 2 ** HIT_LIMIT_LOG2;
  localparam int  LOCK_PERSIST         = 2 ** PERSIST_LOG2;
  localparam int  LOCK_TIMEOUT         = TIMEOUT_US * CYCLES_PER_US;

  // A window exit counts once in_window has been low for this many samples
  // in a row, so one marginal sample on the vctrl ripple is never a warning.
  localparam int  WINDOW_FILTER        = 4;

  // ---------------------------------------------------------------------------
  // Reference-activity check, in fb edges
  // ---------------------------------------------------------------------------
  // fb runs at most 1.16 times the reference, so a running reference toggles
  // at least every second fb edge. The check clears div_en after this many fb
  // edges without a synchronised toggle. Three synchroniser flops and one
  // edge lost to a sample taken as the toggle moves add REF_SYNC_EDGES to the
  // count from the last reference edge.
  localparam int  REF_STOP_EDGES       = 8;
  localparam int  REF_SYNC_EDGES       = 4;

  // ---------------------------------------------------------------------------
  // Trim constant
  // ---------------------------------------------------------------------------
  // pump code = round(TRIM_CONSTANT * span / delta count). The pump unit
  // current is VDD over a resistor matched to R2, so UNIT_RATIO is a resistor
  // ratio and VDD, N and the kit's sheet resistance drop out of the constant.
  localparam real CROSSOVER_HZ         = 3.0e6;
  localparam real POLE_RATIO           = 20.0;
  localparam real ICP_UNIT_A           = 12.5e-6;
  localparam real R2_OHM               = 10.6e3;
  localparam real VDD_NOMINAL_V        = 1.8;
  localparam real TWO_PI               = 6.283185307179586;
  localparam real UNIT_RATIO           = ICP_UNIT_A * R2_OHM / VDD_NOMINAL_V;
  localparam real TRIM_REAL            = TWO_PI * CROSSOVER_HZ * POLE_RATIO * GAIN_CYCLES * PROGRAM
                                         / (REF_HZ * UNIT_RATIO * PRESET_STEPS_PER_VDD * (POLE_RATIO - 1.0));
  localparam int  TRIM_CONSTANT        = int'(TRIM_REAL);

  // ---------------------------------------------------------------------------
  // Sequencer states and failure reasons
  // ---------------------------------------------------------------------------
  localparam int  STATE_IDLE           = 0;
  localparam int  STATE_STARTUP        = 1;
  localparam int  STATE_BAND           = 2;
  localparam int  STATE_PRESET         = 3;
  localparam int  STATE_END_CHECK      = 4;
  localparam int  STATE_GAIN           = 5;
  localparam int  STATE_TRIM           = 6;
  localparam int  STATE_ACQUIRE        = 7;
  localparam int  STATE_LOCKED         = 8;
  localparam int  STATE_LOST           = 9;
  localparam int  STATE_FAILED         = 10;

  localparam int  REASON_NONE          = 0;
  localparam int  REASON_BELOW_BANK    = 1;
  localparam int  REASON_ABOVE_BANK    = 2;
  localparam int  REASON_NO_GAIN       = 3;
  localparam int  REASON_TIMEOUT       = 4;

  // ---------------------------------------------------------------------------
  // Register map
  // ---------------------------------------------------------------------------
  localparam int  ADDR_CTRL            = 0;
  localparam int  ADDR_STATUS          = 1;
  localparam int  ADDR_BAND            = 2;
  localparam int  ADDR_PRESET          = 3;
  localparam int  ADDR_ICP             = 4;
  localparam int  ADDR_DIVIDER         = 5;
  localparam int  ADDR_LOCK_CFG        = 6;
  localparam int  ADDR_COUNT           = 7;
  localparam int  OVERRIDE_BIT         = 8;
  localparam int  CTRL_RESET           = 'h3;

endpackage
/* verilator lint_on UNUSEDPARAM */
