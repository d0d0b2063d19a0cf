// =============================================================================
// denim_tank.h : Denim-Tank register map, states and reasons
// =============================================================================

#ifndef DENIM_TANK_H
#define DENIM_TANK_H

#ifdef __cplusplus
extern "C" {
#endif

// =============================================================================
// Addresses
// =============================================================================
#define DENIM_ADDR_CTRL                 0x0
#define DENIM_ADDR_STATUS               0x1
#define DENIM_ADDR_BAND                 0x2
#define DENIM_ADDR_PRESET               0x3
#define DENIM_ADDR_ICP                  0x4
#define DENIM_ADDR_DIVIDER              0x5
#define DENIM_ADDR_LOCK_CFG             0x6
#define DENIM_ADDR_COUNT                0x7

// =============================================================================
// Fields
// =============================================================================
// Masks are in place, so a field reads as (word & MASK) >> SHIFT.

// CTRL
#define DENIM_CTRL_ENABLE_SHIFT         0
#define DENIM_CTRL_ENABLE_MASK          0x0001
#define DENIM_CTRL_N_SELECT_SHIFT       1
#define DENIM_CTRL_N_SELECT_MASK        0x0002
#define DENIM_CTRL_START_SHIFT          2
#define DENIM_CTRL_START_MASK           0x0004
#define DENIM_CTRL_RELOCK_SHIFT         3
#define DENIM_CTRL_RELOCK_MASK          0x0008

// STATUS
#define DENIM_STATUS_STATE_SHIFT        0
#define DENIM_STATUS_STATE_MASK         0x000F
#define DENIM_STATUS_LOCKED_SHIFT       4
#define DENIM_STATUS_LOCKED_MASK        0x0010
#define DENIM_STATUS_LOST_SHIFT         5
#define DENIM_STATUS_LOST_MASK          0x0020
#define DENIM_STATUS_DONE_SHIFT         6
#define DENIM_STATUS_DONE_MASK          0x0040
#define DENIM_STATUS_FAILED_SHIFT       7
#define DENIM_STATUS_FAILED_MASK        0x0080
#define DENIM_STATUS_REASON_SHIFT       8
#define DENIM_STATUS_REASON_MASK        0x0700
#define DENIM_STATUS_WARNING_SHIFT      11
#define DENIM_STATUS_WARNING_MASK       0x0800
#define DENIM_STATUS_TRACK_LOW_SHIFT    12
#define DENIM_STATUS_TRACK_LOW_MASK     0x1000
#define DENIM_STATUS_TRACK_HIGH_SHIFT   13
#define DENIM_STATUS_TRACK_HIGH_MASK    0x2000
#define DENIM_STATUS_REF_STOPPED_SHIFT  14
#define DENIM_STATUS_REF_STOPPED_MASK   0x4000

// BAND, PRESET and ICP
#define DENIM_BAND_VALUE_SHIFT          0
#define DENIM_BAND_VALUE_MASK           0x000F
#define DENIM_BAND_OVERRIDE_SHIFT       8
#define DENIM_BAND_OVERRIDE_MASK        0x0100
#define DENIM_PRESET_VALUE_SHIFT        0
#define DENIM_PRESET_VALUE_MASK         0x000F
#define DENIM_PRESET_OVERRIDE_SHIFT     8
#define DENIM_PRESET_OVERRIDE_MASK      0x0100
#define DENIM_ICP_VALUE_SHIFT           0
#define DENIM_ICP_VALUE_MASK            0x003F
#define DENIM_ICP_OVERRIDE_SHIFT        8
#define DENIM_ICP_OVERRIDE_MASK         0x0100

// DIVIDER
#define DENIM_DIVIDER_SWALLOW_SHIFT     0
#define DENIM_DIVIDER_SWALLOW_MASK      0x000F
#define DENIM_DIVIDER_PROGRAM_SHIFT     4
#define DENIM_DIVIDER_PROGRAM_MASK      0x00F0
#define DENIM_DIVIDER_OVERRIDE_SHIFT    8
#define DENIM_DIVIDER_OVERRIDE_MASK     0x0100

// LOCK_CFG
#define DENIM_LOCK_CFG_PERSIST_SHIFT    0
#define DENIM_LOCK_CFG_PERSIST_MASK     0x000F
#define DENIM_LOCK_CFG_WINDOW_SHIFT     4
#define DENIM_LOCK_CFG_WINDOW_MASK      0x00F0
#define DENIM_LOCK_CFG_LIMIT_SHIFT      8
#define DENIM_LOCK_CFG_LIMIT_MASK       0x0F00
#define DENIM_LOCK_CFG_TIMEOUT_SHIFT    12
#define DENIM_LOCK_CFG_TIMEOUT_MASK     0xF000

// COUNT
#define DENIM_COUNT_RESIDUE_SHIFT       0
#define DENIM_COUNT_RESIDUE_MASK        0x000F
#define DENIM_COUNT_EDGES_SHIFT         4
#define DENIM_COUNT_EDGES_MASK          0xFFF0

// =============================================================================
// Reset values
// =============================================================================
#define DENIM_CTRL_RESET                0x0003
#define DENIM_STATUS_RESET              0x0001
#define DENIM_BAND_RESET                0x0000
#define DENIM_PRESET_RESET              0x0005
#define DENIM_ICP_RESET                 0x0020
#define DENIM_DIVIDER_RESET             0x00F2
#define DENIM_LOCK_CFG_RESET            0xA468
#define DENIM_COUNT_RESET               0x0000

// =============================================================================
// Sequencer states
// =============================================================================
#define DENIM_STATE_IDLE                0
#define DENIM_STATE_STARTUP             1
#define DENIM_STATE_BAND                2
#define DENIM_STATE_PRESET              3
#define DENIM_STATE_END_CHECK           4
#define DENIM_STATE_GAIN                5
#define DENIM_STATE_TRIM                6
#define DENIM_STATE_ACQUIRE             7
#define DENIM_STATE_LOCKED              8
#define DENIM_STATE_LOST                9
#define DENIM_STATE_FAILED              10

// =============================================================================
// Failure reasons
// =============================================================================
#define DENIM_REASON_NONE               0
#define DENIM_REASON_BELOW_BANK         1
#define DENIM_REASON_ABOVE_BANK         2
#define DENIM_REASON_NO_GAIN            3
#define DENIM_REASON_TIMEOUT            4

// =============================================================================
// Divider and sequence timing
// =============================================================================
// Counts in reference cycles (125 MHz) unless named otherwise.
#define DENIM_PROGRAM                   15
#define DENIM_SWALLOW_N31               1
#define DENIM_SWALLOW_N32               2
#define DENIM_BAND_BITS                 4
#define DENIM_PRESET_BITS               4
#define DENIM_ICP_BITS                  6
#define DENIM_BAND_RETRIES              1
#define DENIM_CYCLES_PER_US             125
#define DENIM_STARTUP_CYCLES            250
#define DENIM_SEARCH_CYCLES             64
#define DENIM_GAIN_CYCLES               512
#define DENIM_SETTLE_CYCLES             32
#define DENIM_CAPTURE_CYCLES            4
#define DENIM_PIPELINE_CYCLES           3
#define DENIM_DECIDE_CYCLES             2
#define DENIM_STEP_CYCLES               3
#define DENIM_TRIM_CYCLES               18
#define DENIM_LOCK_LATENCY_CYCLES       8

// =============================================================================
// Lock policy
// =============================================================================
// Samples of in_window low in a row for a warning, and fb edges without a
// reference edge, plus the synchroniser's, before div_en is cleared
#define DENIM_WINDOW_FILTER             4
#define DENIM_REF_STOP_EDGES            8
#define DENIM_REF_SYNC_EDGES            4

#ifdef __cplusplus
}
#endif

#endif
