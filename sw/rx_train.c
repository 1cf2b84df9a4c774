/* Receiver training through the sequencer */
#include <assert.h>
#include <stddef.h>

#include "rx_bus.h"
#include "rx_regs.h"
#include "rx_train.h"

/* Word clocks given to the sequencer beyond its own time-outs before we give up on it */
#define SEQUENCER_SLACK 4096u
#define ABORT_POLLS 16u
#define ABORT_POLL_CLOCKS 16u

const struct rx_code_field rx_code_fields[RX_CODE_COUNT] = {
    [RX_CODE_CTLE] = {"ctle_code", RX_CTLE_CODE, RX_CTLE_BITS, 0},
    [RX_CODE_DFE_TAP] = {"dfe_tap", RX_DFE_TAP, RX_CODE_BITS, 0},
    [RX_CODE_DLEV] = {"dlev", RX_DLEV, RX_CODE_BITS, 0},
    [RX_CODE_FE_OFFSET] = {"fe_offset", RX_FE_OFFSET, RX_CODE_BITS, 1},
    [RX_CODE_TRIM_DE] = {"trim_de", RX_TRIM_DE, RX_CODE_BITS, 1},
    [RX_CODE_TRIM_EE] = {"trim_ee", RX_TRIM_EE, RX_CODE_BITS, 1},
    [RX_CODE_TRIM_DO] = {"trim_do", RX_TRIM_DO, RX_CODE_BITS, 1},
    [RX_CODE_TRIM_EO] = {"trim_eo", RX_TRIM_EO, RX_CODE_BITS, 1},
};

static const char *const status_names[] = {
    [RX_TRAIN_LOCKED] = "locked",
    [RX_TRAIN_NO_SIGNAL] = "no_signal",
    [RX_TRAIN_CAL_FAIL] = "cal_fail",
    [RX_TRAIN_CAL_TIMEOUT] = "cal_timeout",
    [RX_TRAIN_ADAPT_TIMEOUT] = "adapt_timeout",
    [RX_TRAIN_LOCK_TIMEOUT] = "lock_timeout",
    [RX_TRAIN_SW_ERROR] = "sw_error",
};

const char *rx_train_status_name(enum rx_train_status status)
{
    if ((int)status < RX_TRAIN_LOCKED || (int)status > RX_TRAIN_SW_ERROR)
        return NULL;
    return status_names[status];
}

int rx_code_value(uint32_t raw, unsigned bits, int is_signed)
{
    uint32_t mask = (1u << bits) - 1u;
    uint32_t code = raw & mask;

    if (is_signed && (code >> (bits - 1u)))
        return (int)code - (int)(1u << bits);
    return (int)code;
}

int rx_code_on_rail(int value, unsigned bits, int is_signed)
{
    int low = is_signed ? -(1 << (bits - 1u)) : 0;
    int high = is_signed ? (1 << (bits - 1u)) - 1 : (1 << bits) - 1;

    return value <= low || value >= high;
}

uint32_t rx_poll_budget(const struct rx_train_settings *settings)
{
    return settings->t_bias + settings->t_cal + settings->t_adapt + settings->t_lock + SEQUENCER_SLACK;
}

void rx_train_defaults(struct rx_train_settings *settings)
{
    /* time-outs in word clocks (2.5 ns) */
    settings->t_bias = 2000;
    settings->t_cal = 1200;
    settings->t_adapt = 12000;
    settings->t_lock = 800;

    settings->gain_dlev = 4;
    settings->gain_tap = 6;
    settings->gain_ctle = 8;
    settings->cal_samples = 3;

    settings->ctle_start = 8;
    settings->tap_start = 16;
    settings->dlev_start = 16;

    settings->prbs31 = 0;
    settings->adapt_dlev = 1;
    settings->adapt_tap = 1;
    settings->adapt_ctle = 1;
    settings->poll_clocks = 256;
}

/* bus access that must succeed */
static uint32_t read_register(uint32_t address)
{
    uint32_t value = reg_read(address);

    assert(!reg_error());
    return value;
}

static void write_register(uint32_t address, uint32_t value)
{
    reg_write(address, value);
    assert(!reg_error());
}

void rx_read_codes(struct rx_codes *codes)
{
    for (int index = 0; index < RX_CODE_COUNT; index++) {
        const struct rx_code_field *field = &rx_code_fields[index];
        uint32_t raw = read_register(field->address);

        assert((raw >> field->bits) == 0);
        codes->value[index] = rx_code_value(raw, field->bits, field->is_signed);
    }
}

static void check_settings(const struct rx_train_settings *settings)
{
    assert(settings->t_bias >= 1 && settings->t_bias <= RX_TIMEOUT_MAX);
    assert(settings->t_cal >= 1 && settings->t_cal <= RX_TIMEOUT_MAX);
    assert(settings->t_adapt >= 1 && settings->t_adapt <= RX_TIMEOUT_MAX);
    assert(settings->t_lock >= 1 && settings->t_lock <= RX_TIMEOUT_MAX);
    assert(settings->gain_dlev <= 15 && settings->gain_tap <= 15 && settings->gain_ctle <= 15);
    assert(settings->cal_samples <= 15);
    assert(settings->ctle_start < (1u << RX_CTLE_BITS));
    assert(settings->tap_start < (1u << RX_CODE_BITS));
    assert(settings->dlev_start < (1u << RX_CODE_BITS));
    assert(settings->poll_clocks >= 1);
}

/* Returns the sequencer to idle, or 0 when it does not get there */
static int sequencer_to_idle(void)
{
    if (RX_STATUS_PHASE(read_register(RX_STATUS)) == RX_PHASE_IDLE)
        return 1;

    write_register(RX_CTRL, RX_CTRL_ABORT);
    for (unsigned poll = 0; poll < ABORT_POLLS; poll++) {
        wait_clocks(ABORT_POLL_CLOCKS);
        if (RX_STATUS_PHASE(read_register(RX_STATUS)) == RX_PHASE_IDLE)
            return 1;
    }
    return 0;
}

static uint32_t control_word(const struct rx_train_settings *settings)
{
    uint32_t control = 0;

    if (settings->prbs31)
        control |= RX_CTRL_PRBS31;
    if (settings->adapt_dlev)
        control |= RX_CTRL_ADAPT_DLEV;
    if (settings->adapt_tap)
        control |= RX_CTRL_ADAPT_TAP;
    if (settings->adapt_ctle)
        control |= RX_CTRL_ADAPT_CTLE;
    return control;
}

enum rx_train_status rx_train(const struct rx_train_settings *settings, struct rx_train_result *result)
{
    uint32_t budget = rx_poll_budget(settings);
    uint32_t control = control_word(settings);
    uint32_t status = 0;

    check_settings(settings);
    result->waited_clocks = 0;
    result->ctle_held = 0;

    assert(read_register(RX_ID) == RX_ID_VALUE);

    if (!sequencer_to_idle()) {
        result->status = RX_TRAIN_SW_ERROR;
        return result->status;
    }

    /* time-outs, loop gains */
    write_register(RX_T_BIAS, settings->t_bias);
    write_register(RX_T_CAL, settings->t_cal);
    write_register(RX_T_ADAPT, settings->t_adapt);
    write_register(RX_T_LOCK, settings->t_lock);
    write_register(RX_LMS_GAIN, RX_LMS_GAINS(settings->gain_dlev, settings->gain_tap, settings->gain_ctle));
    write_register(RX_CAL_SAMPLES, settings->cal_samples);

    /* start codes */
    write_register(RX_CTLE_CODE, settings->ctle_start);
    write_register(RX_DFE_TAP, settings->tap_start);
    write_register(RX_DLEV, settings->dlev_start);
    write_register(RX_FE_OFFSET, 0);
    write_register(RX_TRIM_DE, 0);
    write_register(RX_TRIM_EE, 0);
    write_register(RX_TRIM_DO, 0);
    write_register(RX_TRIM_EO, 0);

    write_register(RX_CTRL, control | RX_CTRL_START);

    /* wait for the sequencer */
    while (result->waited_clocks < budget) {
        wait_clocks(settings->poll_clocks);
        result->waited_clocks += settings->poll_clocks;
        status = read_register(RX_STATUS);
        if (status & RX_STATUS_DONE)
            break;
    }

    if (!(status & RX_STATUS_DONE)) {
        /* Stop a sequencer that overran its own time-outs, so the lane is left in a known state. */
        write_register(RX_CTRL, control | RX_CTRL_ABORT);
        result->status = RX_TRAIN_SW_ERROR;
    } else {
        unsigned code = RX_STATUS_RESULT(status);

        assert(code >= RX_TRAIN_LOCKED && code <= RX_TRAIN_LOCK_TIMEOUT);
        assert(RX_STATUS_PHASE(status) == RX_PHASE_DONE);
        result->status = (enum rx_train_status)code;
        result->ctle_held = (status & RX_STATUS_CTLE_HELD) != 0;
    }

    rx_read_codes(&result->codes);
    return result->status;
}
