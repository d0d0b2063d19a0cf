// =============================================================================
// bringup.c : power-up, lock and status of Denim-Tank
// =============================================================================

#include <stddef.h>

#include "bringup.h"
#include "denim_tank.h"

// =============================================================================
// Register access
// =============================================================================

static uint16_t read_register(const struct denim_bus *bus, uint16_t address)
{
    return bus->read16(bus->context, address);
}

static void write_register(const struct denim_bus *bus, uint16_t address, uint16_t value)
{
    bus->write16(bus->context, address, value);
}

static int field(uint16_t word, unsigned shift, unsigned mask)
{
    return (int)((word & mask) >> shift);
}

static uint16_t place(int value, unsigned shift, unsigned mask)
{
    return (uint16_t)(((unsigned)value << shift) & mask);
}

static int fits(int value, unsigned shift, unsigned mask)
{
    return value >= 0 && (unsigned)value <= (mask >> shift);
}

static int valid_bus(const struct denim_bus *bus)
{
    return bus != NULL && bus->read16 != NULL && bus->write16 != NULL && bus->wait_us != NULL;
}

static int n_select_for(int n)
{
    if (n == 2 * DENIM_PROGRAM + DENIM_SWALLOW_N31) {
        return 0;
    }
    if (n == 2 * DENIM_PROGRAM + DENIM_SWALLOW_N32) {
        return 1;
    }
    return -1;
}

// =============================================================================
// Status
// =============================================================================

static void decode_status(uint16_t status, struct denim_result *result)
{
    result->state  = field(status, DENIM_STATUS_STATE_SHIFT, DENIM_STATUS_STATE_MASK);
    result->locked = field(status, DENIM_STATUS_LOCKED_SHIFT, DENIM_STATUS_LOCKED_MASK);
    result->lost   = field(status, DENIM_STATUS_LOST_SHIFT, DENIM_STATUS_LOST_MASK);
    result->done   = field(status, DENIM_STATUS_DONE_SHIFT, DENIM_STATUS_DONE_MASK);
    result->failed = field(status, DENIM_STATUS_FAILED_SHIFT, DENIM_STATUS_FAILED_MASK);
    result->reason = field(status, DENIM_STATUS_REASON_SHIFT, DENIM_STATUS_REASON_MASK);

    // events held until cleared
    result->warning     = field(status, DENIM_STATUS_WARNING_SHIFT, DENIM_STATUS_WARNING_MASK);
    result->track_low   = field(status, DENIM_STATUS_TRACK_LOW_SHIFT, DENIM_STATUS_TRACK_LOW_MASK);
    result->track_high  = field(status, DENIM_STATUS_TRACK_HIGH_SHIFT, DENIM_STATUS_TRACK_HIGH_MASK);
    result->ref_stopped = field(status, DENIM_STATUS_REF_STOPPED_SHIFT,
                                DENIM_STATUS_REF_STOPPED_MASK);
}

static void read_codes(const struct denim_bus *bus, struct denim_result *result)
{
    uint16_t band    = read_register(bus, DENIM_ADDR_BAND);
    uint16_t preset  = read_register(bus, DENIM_ADDR_PRESET);
    uint16_t icp     = read_register(bus, DENIM_ADDR_ICP);
    uint16_t divider = read_register(bus, DENIM_ADDR_DIVIDER);
    uint16_t count   = read_register(bus, DENIM_ADDR_COUNT);
    uint32_t edges;
    uint32_t residue;

    result->band      = field(band, DENIM_BAND_VALUE_SHIFT, DENIM_BAND_VALUE_MASK);
    result->preset    = field(preset, DENIM_PRESET_VALUE_SHIFT, DENIM_PRESET_VALUE_MASK);
    result->pump_code = field(icp, DENIM_ICP_VALUE_SHIFT, DENIM_ICP_VALUE_MASK);
    result->program   = field(divider, DENIM_DIVIDER_PROGRAM_SHIFT, DENIM_DIVIDER_PROGRAM_MASK);
    result->swallow   = field(divider, DENIM_DIVIDER_SWALLOW_SHIFT, DENIM_DIVIDER_SWALLOW_MASK);

    // window count in prescaler cycles
    edges   = (uint32_t)field(count, DENIM_COUNT_EDGES_SHIFT, DENIM_COUNT_EDGES_MASK);
    residue = (uint32_t)field(count, DENIM_COUNT_RESIDUE_SHIFT, DENIM_COUNT_RESIDUE_MASK);
    result->count = edges * (uint32_t)result->program + (uint32_t)result->program - residue;
}

int denim_read_status(const struct denim_bus *bus, struct denim_result *result)
{
    if (!valid_bus(bus) || result == NULL) {
        return DENIM_BAD_ARGUMENT;
    }
    decode_status(read_register(bus, DENIM_ADDR_STATUS), result);
    read_codes(bus, result);
    result->polls = 0;
    return DENIM_OK;
}

// Only the events that were read are written back, so an event of another
// kind that arrives between the read and the write stays set.
int denim_clear_events(const struct denim_bus *bus, struct denim_result *result)
{
    const uint16_t events = DENIM_STATUS_WARNING_MASK | DENIM_STATUS_TRACK_LOW_MASK
                            | DENIM_STATUS_TRACK_HIGH_MASK | DENIM_STATUS_REF_STOPPED_MASK;
    uint16_t status;

    if (!valid_bus(bus) || result == NULL) {
        return DENIM_BAD_ARGUMENT;
    }
    status = read_register(bus, DENIM_ADDR_STATUS);
    decode_status(status, result);
    read_codes(bus, result);
    result->polls = 0;
    if (status & events) {
        write_register(bus, DENIM_ADDR_STATUS, status & events);
    }
    return DENIM_OK;
}

// =============================================================================
// Poll limit
// =============================================================================

// Longest calibration: every search window, the move to the adjacent band
// with its second lock-voltage search, the end-band check, both gain windows
// and the trim.
uint32_t denim_calibration_cycles(void)
{
    const uint32_t overhead = DENIM_SETTLE_CYCLES + DENIM_CAPTURE_CYCLES + DENIM_PIPELINE_CYCLES
                              + DENIM_DECIDE_CYCLES;
    const uint32_t search   = DENIM_BAND_BITS + DENIM_PRESET_BITS * (1 + DENIM_BAND_RETRIES) + 1;
    const uint32_t steps    = 1 + (1 + DENIM_BAND_RETRIES) + 1 + 1;

    return search * (DENIM_SEARCH_CYCLES + overhead)
           + 2 * (DENIM_GAIN_CYCLES + overhead)
           + steps * DENIM_STEP_CYCLES
           + DENIM_TRIM_CYCLES;
}

uint32_t denim_poll_limit(int timeout_us, int from_reset)
{
    uint32_t cycles = denim_calibration_cycles() + DENIM_LOCK_LATENCY_CYCLES;
    uint32_t span_us;

    if (from_reset) {
        cycles += DENIM_STARTUP_CYCLES;
    }
    if (timeout_us < 0) {
        timeout_us = 0;
    }
    span_us = (cycles + DENIM_CYCLES_PER_US - 1) / DENIM_CYCLES_PER_US
              + (uint32_t)timeout_us + DENIM_POLL_MARGIN_US;
    return (span_us + DENIM_POLL_US - 1) / DENIM_POLL_US;
}

static int lock_timeout_us(const struct denim_bus *bus)
{
    uint16_t config = read_register(bus, DENIM_ADDR_LOCK_CFG);
    return field(config, DENIM_LOCK_CFG_TIMEOUT_SHIFT, DENIM_LOCK_CFG_TIMEOUT_MASK);
}

// =============================================================================
// Sequence
// =============================================================================

static int outcome(int state)
{
    switch (state) {
    case DENIM_STATE_LOCKED:
        return DENIM_OK;
    case DENIM_STATE_FAILED:
        return DENIM_FAILED;
    case DENIM_STATE_LOST:
        return DENIM_LOST;
    case DENIM_STATE_IDLE:
        return DENIM_DISABLED;
    default:
        return DENIM_TIMEOUT;
    }
}

static int wait_for_end(const struct denim_bus *bus, uint32_t limit, struct denim_result *result)
{
    uint16_t status = 0;
    uint32_t polls;

    for (polls = 1; polls <= limit; polls++) {
        // A CTRL write shows in STATUS two reference cycles later, so every
        // poll waits before it reads, the first one included.
        bus->wait_us(bus->context, DENIM_POLL_US);
        status = read_register(bus, DENIM_ADDR_STATUS);
        decode_status(status, result);
        if (outcome(result->state) != DENIM_TIMEOUT) {
            read_codes(bus, result);
            result->polls = polls;
            return outcome(result->state);
        }
    }

    read_codes(bus, result);
    result->polls = limit;
    return DENIM_TIMEOUT;
}

static int divider_differs(const struct denim_bus *bus, int n_select)
{
    uint16_t divider = read_register(bus, DENIM_ADDR_DIVIDER);
    int swallow = n_select ? DENIM_SWALLOW_N32 : DENIM_SWALLOW_N31;

    if (divider & DENIM_DIVIDER_OVERRIDE_MASK) {
        return 0;
    }
    return field(divider, DENIM_DIVIDER_PROGRAM_SHIFT, DENIM_DIVIDER_PROGRAM_MASK) != DENIM_PROGRAM
           || field(divider, DENIM_DIVIDER_SWALLOW_SHIFT, DENIM_DIVIDER_SWALLOW_MASK) != swallow;
}

static uint16_t control_word(const struct denim_bus *bus, int n_select)
{
    uint16_t relock = read_register(bus, DENIM_ADDR_CTRL) & DENIM_CTRL_RELOCK_MASK;
    return (uint16_t)(relock | DENIM_CTRL_ENABLE_MASK | place(n_select, DENIM_CTRL_N_SELECT_SHIFT,
                                                              DENIM_CTRL_N_SELECT_MASK));
}

int denim_power_up(const struct denim_bus *bus, int n, struct denim_result *result)
{
    int n_select = n_select_for(n);
    uint16_t status;
    uint16_t control;
    int from_reset;
    int timeout_us;
    int code;

    if (!valid_bus(bus) || result == NULL || n_select < 0) {
        return DENIM_BAD_ARGUMENT;
    }
    status     = read_register(bus, DENIM_ADDR_STATUS);
    control    = control_word(bus, n_select);
    timeout_us = lock_timeout_us(bus);
    from_reset = field(status, DENIM_STATUS_STATE_SHIFT, DENIM_STATUS_STATE_MASK)
                 == DENIM_STATE_STARTUP;

    // A start written during the start-up wait would cut the wait short, so
    // N alone is written then and the chip calibrates once the wait is over.
    if (from_reset) {
        write_register(bus, DENIM_ADDR_CTRL, control);
    } else {
        write_register(bus, DENIM_ADDR_CTRL, control | DENIM_CTRL_START_MASK);
    }
    code = wait_for_end(bus, denim_poll_limit(timeout_us, from_reset), result);

    // The wait can end between the STATUS read and the CTRL write, and that
    // calibration then runs at the reset N, so it is run once more.
    if (from_reset && code != DENIM_TIMEOUT && code != DENIM_DISABLED
        && divider_differs(bus, n_select)) {
        write_register(bus, DENIM_ADDR_CTRL, control | DENIM_CTRL_START_MASK);
        code = wait_for_end(bus, denim_poll_limit(timeout_us, 0), result);
    }
    return code;
}

int denim_relock(const struct denim_bus *bus, int n, struct denim_result *result)
{
    int n_select = n_select_for(n);
    uint16_t control;
    int timeout_us;

    if (!valid_bus(bus) || result == NULL || n_select < 0) {
        return DENIM_BAD_ARGUMENT;
    }
    control    = control_word(bus, n_select);
    timeout_us = lock_timeout_us(bus);
    write_register(bus, DENIM_ADDR_CTRL, control | DENIM_CTRL_START_MASK);
    return wait_for_end(bus, denim_poll_limit(timeout_us, 0), result);
}

// =============================================================================
// Settings
// =============================================================================

int denim_write_settings(const struct denim_bus *bus, const struct denim_settings *settings)
{
    const struct denim_settings *s = settings;

    if (!valid_bus(bus) || s == NULL) {
        return DENIM_BAD_ARGUMENT;
    }
    if (!fits(s->enable, DENIM_CTRL_ENABLE_SHIFT, DENIM_CTRL_ENABLE_MASK)
        || !fits(s->n_select, DENIM_CTRL_N_SELECT_SHIFT, DENIM_CTRL_N_SELECT_MASK)
        || !fits(s->auto_relock, DENIM_CTRL_RELOCK_SHIFT, DENIM_CTRL_RELOCK_MASK)
        || !fits(s->band_override, DENIM_BAND_OVERRIDE_SHIFT, DENIM_BAND_OVERRIDE_MASK)
        || !fits(s->band, DENIM_BAND_VALUE_SHIFT, DENIM_BAND_VALUE_MASK)
        || !fits(s->preset_override, DENIM_PRESET_OVERRIDE_SHIFT, DENIM_PRESET_OVERRIDE_MASK)
        || !fits(s->preset, DENIM_PRESET_VALUE_SHIFT, DENIM_PRESET_VALUE_MASK)
        || !fits(s->pump_override, DENIM_ICP_OVERRIDE_SHIFT, DENIM_ICP_OVERRIDE_MASK)
        || !fits(s->pump_code, DENIM_ICP_VALUE_SHIFT, DENIM_ICP_VALUE_MASK)
        || !fits(s->divider_override, DENIM_DIVIDER_OVERRIDE_SHIFT, DENIM_DIVIDER_OVERRIDE_MASK)
        || !fits(s->program, DENIM_DIVIDER_PROGRAM_SHIFT, DENIM_DIVIDER_PROGRAM_MASK)
        || !fits(s->swallow, DENIM_DIVIDER_SWALLOW_SHIFT, DENIM_DIVIDER_SWALLOW_MASK)
        || !fits(s->persist_log2, DENIM_LOCK_CFG_PERSIST_SHIFT, DENIM_LOCK_CFG_PERSIST_MASK)
        || !fits(s->window_log2, DENIM_LOCK_CFG_WINDOW_SHIFT, DENIM_LOCK_CFG_WINDOW_MASK)
        || !fits(s->limit_log2, DENIM_LOCK_CFG_LIMIT_SHIFT, DENIM_LOCK_CFG_LIMIT_MASK)
        || !fits(s->timeout_us, DENIM_LOCK_CFG_TIMEOUT_SHIFT, DENIM_LOCK_CFG_TIMEOUT_MASK)) {
        return DENIM_BAD_ARGUMENT;
    }

    // codes and divider
    write_register(bus, DENIM_ADDR_BAND,
                   place(s->band, DENIM_BAND_VALUE_SHIFT, DENIM_BAND_VALUE_MASK)
                   | place(s->band_override, DENIM_BAND_OVERRIDE_SHIFT, DENIM_BAND_OVERRIDE_MASK));
    write_register(bus, DENIM_ADDR_PRESET,
                   place(s->preset, DENIM_PRESET_VALUE_SHIFT, DENIM_PRESET_VALUE_MASK)
                   | place(s->preset_override, DENIM_PRESET_OVERRIDE_SHIFT,
                           DENIM_PRESET_OVERRIDE_MASK));
    write_register(bus, DENIM_ADDR_ICP,
                   place(s->pump_code, DENIM_ICP_VALUE_SHIFT, DENIM_ICP_VALUE_MASK)
                   | place(s->pump_override, DENIM_ICP_OVERRIDE_SHIFT, DENIM_ICP_OVERRIDE_MASK));
    write_register(bus, DENIM_ADDR_DIVIDER,
                   place(s->swallow, DENIM_DIVIDER_SWALLOW_SHIFT, DENIM_DIVIDER_SWALLOW_MASK)
                   | place(s->program, DENIM_DIVIDER_PROGRAM_SHIFT, DENIM_DIVIDER_PROGRAM_MASK)
                   | place(s->divider_override, DENIM_DIVIDER_OVERRIDE_SHIFT,
                           DENIM_DIVIDER_OVERRIDE_MASK));

    // lock detector
    write_register(bus, DENIM_ADDR_LOCK_CFG,
                   place(s->persist_log2, DENIM_LOCK_CFG_PERSIST_SHIFT, DENIM_LOCK_CFG_PERSIST_MASK)
                   | place(s->window_log2, DENIM_LOCK_CFG_WINDOW_SHIFT, DENIM_LOCK_CFG_WINDOW_MASK)
                   | place(s->limit_log2, DENIM_LOCK_CFG_LIMIT_SHIFT, DENIM_LOCK_CFG_LIMIT_MASK)
                   | place(s->timeout_us, DENIM_LOCK_CFG_TIMEOUT_SHIFT,
                           DENIM_LOCK_CFG_TIMEOUT_MASK));

    // Control goes last and never carries start, so new settings take effect
    // at the next calibration.
    write_register(bus, DENIM_ADDR_CTRL,
                   place(s->enable, DENIM_CTRL_ENABLE_SHIFT, DENIM_CTRL_ENABLE_MASK)
                   | place(s->n_select, DENIM_CTRL_N_SELECT_SHIFT, DENIM_CTRL_N_SELECT_MASK)
                   | place(s->auto_relock, DENIM_CTRL_RELOCK_SHIFT, DENIM_CTRL_RELOCK_MASK));
    return DENIM_OK;
}

int denim_read_settings(const struct denim_bus *bus, struct denim_settings *settings)
{
    struct denim_settings *s = settings;
    uint16_t control;
    uint16_t band;
    uint16_t preset;
    uint16_t icp;
    uint16_t divider;
    uint16_t config;

    if (!valid_bus(bus) || s == NULL) {
        return DENIM_BAD_ARGUMENT;
    }
    control = read_register(bus, DENIM_ADDR_CTRL);
    band    = read_register(bus, DENIM_ADDR_BAND);
    preset  = read_register(bus, DENIM_ADDR_PRESET);
    icp     = read_register(bus, DENIM_ADDR_ICP);
    divider = read_register(bus, DENIM_ADDR_DIVIDER);
    config  = read_register(bus, DENIM_ADDR_LOCK_CFG);

    s->enable           = field(control, DENIM_CTRL_ENABLE_SHIFT, DENIM_CTRL_ENABLE_MASK);
    s->n_select         = field(control, DENIM_CTRL_N_SELECT_SHIFT, DENIM_CTRL_N_SELECT_MASK);
    s->auto_relock      = field(control, DENIM_CTRL_RELOCK_SHIFT, DENIM_CTRL_RELOCK_MASK);
    s->band_override    = field(band, DENIM_BAND_OVERRIDE_SHIFT, DENIM_BAND_OVERRIDE_MASK);
    s->band             = field(band, DENIM_BAND_VALUE_SHIFT, DENIM_BAND_VALUE_MASK);
    s->preset_override  = field(preset, DENIM_PRESET_OVERRIDE_SHIFT, DENIM_PRESET_OVERRIDE_MASK);
    s->preset           = field(preset, DENIM_PRESET_VALUE_SHIFT, DENIM_PRESET_VALUE_MASK);
    s->pump_override    = field(icp, DENIM_ICP_OVERRIDE_SHIFT, DENIM_ICP_OVERRIDE_MASK);
    s->pump_code        = field(icp, DENIM_ICP_VALUE_SHIFT, DENIM_ICP_VALUE_MASK);
    s->divider_override = field(divider, DENIM_DIVIDER_OVERRIDE_SHIFT, DENIM_DIVIDER_OVERRIDE_MASK);
    s->program          = field(divider, DENIM_DIVIDER_PROGRAM_SHIFT, DENIM_DIVIDER_PROGRAM_MASK);
    s->swallow          = field(divider, DENIM_DIVIDER_SWALLOW_SHIFT, DENIM_DIVIDER_SWALLOW_MASK);
    s->persist_log2     = field(config, DENIM_LOCK_CFG_PERSIST_SHIFT, DENIM_LOCK_CFG_PERSIST_MASK);
    s->window_log2      = field(config, DENIM_LOCK_CFG_WINDOW_SHIFT, DENIM_LOCK_CFG_WINDOW_MASK);
    s->limit_log2       = field(config, DENIM_LOCK_CFG_LIMIT_SHIFT, DENIM_LOCK_CFG_LIMIT_MASK);
    s->timeout_us       = field(config, DENIM_LOCK_CFG_TIMEOUT_SHIFT, DENIM_LOCK_CFG_TIMEOUT_MASK);
    return DENIM_OK;
}
