// =============================================================================
// bringup.h : power-up, lock and status of Denim-Tank
// =============================================================================

#ifndef DENIM_BRINGUP_H
#define DENIM_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

// =============================================================================
// Bus
// =============================================================================
// The code reaches the chip only through these three calls. Every call gets
// the bus context back, and wait_us is the only delay the code takes.
struct denim_bus {
    void     *context;
    uint16_t (*read16)(void *context, uint16_t address);
    void     (*write16)(void *context, uint16_t address, uint16_t value);
    void     (*wait_us)(void *context, uint32_t microseconds);
};

// =============================================================================
// Return codes
// =============================================================================
enum denim_return {
    DENIM_OK           = 0,
    DENIM_FAILED       = 1,
    DENIM_TIMEOUT      = 2,
    DENIM_LOST         = 3,
    DENIM_DISABLED     = 4,
    DENIM_BAD_ARGUMENT = 5
};

// =============================================================================
// Status and settings
// =============================================================================
struct denim_result {
    int      state;
    int      locked;
    int      lost;
    int      done;
    int      failed;
    int      reason;
    int      warning;
    int      track_low;
    int      track_high;
    int      ref_stopped;
    int      band;
    int      preset;
    int      pump_code;
    int      program;
    int      swallow;
    uint32_t count;
    uint32_t polls;
};

struct denim_settings {
    int enable;
    int n_select;
    int auto_relock;
    int band_override;
    int band;
    int preset_override;
    int preset;
    int pump_override;
    int pump_code;
    int divider_override;
    int program;
    int swallow;
    int persist_log2;
    int window_log2;
    int limit_log2;
    int timeout_us;
};

// =============================================================================
// Functions
// =============================================================================
#define DENIM_POLL_US        1
#define DENIM_POLL_MARGIN_US 4

int      denim_power_up(const struct denim_bus *bus, int n, struct denim_result *result);
int      denim_relock(const struct denim_bus *bus, int n, struct denim_result *result);
int      denim_read_status(const struct denim_bus *bus, struct denim_result *result);
int      denim_clear_events(const struct denim_bus *bus, struct denim_result *result);
int      denim_write_settings(const struct denim_bus *bus, const struct denim_settings *settings);
int      denim_read_settings(const struct denim_bus *bus, struct denim_settings *settings);
uint32_t denim_calibration_cycles(void);
uint32_t denim_poll_limit(int timeout_us, int from_reset);

#ifdef __cplusplus
}
#endif

#endif
