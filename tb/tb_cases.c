/* Cases of the logic bench, run on the training code's coroutine */
#include <stdarg.h>
#include <stdio.h>
#include <string.h>

#include "rx_bus.h"
#include "rx_regs.h"
#include "rx_train.h"
#include "tb_cases.h"

/* Code steps at the summer output, from the datasheet's block table */
#define DLEV_UV_PER_CODE 2500
#define TAP_UV_FULL_SCALE 80000
#define DLEV_MIN 8

/* error-free words asked of a lock after training */
#define CHECK_CLOCKS 1024u
#define CHECK_WORDS_MIN 1000u

#define TAP_PRESET 12

int tb_tx_pattern = 7;

static void verdict(const struct tb_case *self, int pass, const char *format, ...)
{
    va_list arguments;

    printf("case %s %s ", self->name, pass ? "PASS" : "FAIL");
    va_start(arguments, format);
    vprintf(format, arguments);
    va_end(arguments);
    putchar('\n');
}

static void report(const struct rx_train_result *result)
{
    printf("train status %s\n", rx_train_status_name(result->status));
    printf("train ctle_held %d\n", result->ctle_held);
    for (int index = 0; index < RX_CODE_COUNT; index++)
        printf("train code %s %d\n", rx_code_fields[index].name, result->codes.value[index]);
}

static void expect_status(const struct tb_case *self, const struct rx_train_result *result,
                          enum rx_train_status expected)
{
    verdict(self, result->status == expected, "status %s, expected %s",
            rx_train_status_name(result->status), rx_train_status_name(expected));
}

/* The tap only subtracts, so a first post-cursor at or below zero parks it at 0 by right;
 * its top rail, and either rail of any other code, means a loop that ran away. */
static void check_rails(const struct tb_case *self, const struct rx_codes *codes)
{
    char on_rail[160] = "";
    size_t used = 0;

    for (int index = 0; index < RX_CODE_COUNT; index++) {
        const struct rx_code_field *field = &rx_code_fields[index];

        if (index == RX_CODE_DFE_TAP && codes->value[index] == 0)
            continue;
        if (rx_code_on_rail(codes->value[index], field->bits, field->is_signed))
            used += (size_t)snprintf(on_rail + used, sizeof on_rail - used, " %s=%d", field->name,
                                     codes->value[index]);
    }
    verdict(self, used == 0, "rails%s", used ? on_rail : " none");
}

/* The tap cancels the first post-cursor, which must stay below the data level that dlev tracks. */
static void check_tap_and_dlev(const struct tb_case *self, const struct rx_codes *codes)
{
    int tap = codes->value[RX_CODE_DFE_TAP];
    int dlev = codes->value[RX_CODE_DLEV];
    long tap_uv = (long)tap * TAP_UV_FULL_SCALE / 63;
    long dlev_uv = (long)dlev * DLEV_UV_PER_CODE;

    verdict(self, dlev >= DLEV_MIN && tap_uv < dlev_uv,
            "tap_dlev tap %d (%ld uV), dlev %d (%ld uV)", tap, tap_uv, dlev, dlev_uv);
}

static void check_prbs(const struct tb_case *self)
{
    uint32_t errors, words;

    reg_write(RX_PRBS_ERRORS, 0);
    reg_write(RX_PRBS_WORDS, 0);
    wait_clocks(CHECK_CLOCKS);
    errors = reg_read(RX_PRBS_ERRORS);
    words = reg_read(RX_PRBS_WORDS);
    verdict(self, errors == 0 && words >= CHECK_WORDS_MIN, "prbs_errors %u in %u words", errors, words);
}

static void run_lock_from(const struct tb_case *self, struct rx_train_settings *settings)
{
    struct rx_train_result result;

    rx_train(settings, &result);
    report(&result);

    expect_status(self, &result, RX_TRAIN_LOCKED);
    check_rails(self, &result.codes);
    check_tap_and_dlev(self, &result.codes);
    check_prbs(self);
}

static void run_lock(const struct tb_case *self, int prbs31)
{
    struct rx_train_settings settings;

    rx_train_defaults(&settings);
    settings.prbs31 = prbs31;
    run_lock_from(self, &settings);
}

static void run_train(const struct tb_case *self)
{
    run_lock(self, tb_tx_pattern == 31);
}

/* The CTLE starts on a rail, as far from its trained code as it can be. */
static void run_ctle_from(const struct tb_case *self, unsigned ctle_start)
{
    struct rx_train_settings settings;

    rx_train_defaults(&settings);
    settings.prbs31 = tb_tx_pattern == 31;
    settings.ctle_start = ctle_start;
    run_lock_from(self, &settings);
}

static void run_ctle_from_0(const struct tb_case *self)
{
    run_ctle_from(self, 0);
}

static void run_ctle_from_15(const struct tb_case *self)
{
    run_ctle_from(self, (1u << RX_CTLE_BITS) - 1u);
}

static void run_ctle_from_0_prbs31(const struct tb_case *self)
{
    verdict(self, tb_tx_pattern == 31, "pattern PRBS%d sent", tb_tx_pattern);
    run_ctle_from(self, 0);
}

static void run_ctle_from_15_prbs31(const struct tb_case *self)
{
    verdict(self, tb_tx_pattern == 31, "pattern PRBS%d sent", tb_tx_pattern);
    run_ctle_from(self, (1u << RX_CTLE_BITS) - 1u);
}

static void run_prbs31(const struct tb_case *self)
{
    verdict(self, tb_tx_pattern == 31, "pattern PRBS%d sent", tb_tx_pattern);
    run_lock(self, 1);
}

static void run_ending(const struct tb_case *self, struct rx_train_settings *settings,
                       enum rx_train_status expected)
{
    struct rx_train_result result;

    rx_train(settings, &result);
    report(&result);
    expect_status(self, &result, expected);
}

/* The bench plants an offset beyond a DAC's range in the model's parameters. */
static void run_cal_fail(const struct tb_case *self)
{
    struct rx_train_settings settings;

    rx_train_defaults(&settings);
    run_ending(self, &settings, RX_TRAIN_CAL_FAIL);
}

static void run_no_signal(const struct tb_case *self)
{
    struct rx_train_settings settings;

    rx_train_defaults(&settings);
    run_ending(self, &settings, RX_TRAIN_NO_SIGNAL);
}

static void run_cal_timeout(const struct tb_case *self)
{
    struct rx_train_settings settings;

    rx_train_defaults(&settings);
    settings.t_cal = 2;
    run_ending(self, &settings, RX_TRAIN_CAL_TIMEOUT);
}

static void run_adapt_timeout(const struct tb_case *self)
{
    struct rx_train_settings settings;

    rx_train_defaults(&settings);
    settings.t_adapt = 16;
    run_ending(self, &settings, RX_TRAIN_ADAPT_TIMEOUT);
}

static void run_lock_timeout(const struct tb_case *self)
{
    struct rx_train_settings settings;

    rx_train_defaults(&settings);
    settings.prbs31 = tb_tx_pattern != 31;
    run_ending(self, &settings, RX_TRAIN_LOCK_TIMEOUT);
}

static void run_unmapped(const struct tb_case *self)
{
    static const uint32_t reads[] = {0x50, 0x80, 0xFC, 0x06};
    uint32_t value, bias;

    value = reg_read(RX_ID);
    verdict(self, !reg_error() && value == RX_ID_VALUE, "id 0x%08X, pslverr %d", value, reg_error());

    for (size_t index = 0; index < sizeof reads / sizeof reads[0]; index++) {
        value = reg_read(reads[index]);
        verdict(self, reg_error() && value == 0, "read 0x%02X: pslverr %d, data 0x%X", reads[index],
                reg_error(), value);
    }

    /* A write next to T_BIAS must neither answer OKAY nor reach T_BIAS. */
    bias = reg_read(RX_T_BIAS);
    reg_write(RX_T_BIAS + 2, 0x5A5A);
    verdict(self, reg_error(), "write 0x%02X: pslverr %d", RX_T_BIAS + 2, reg_error());
    reg_write(0xF0, 0x5A5A);
    verdict(self, reg_error(), "write 0xF0: pslverr %d", reg_error());
    value = reg_read(RX_T_BIAS);
    verdict(self, !reg_error() && value == bias, "t_bias 0x%X after the writes, 0x%X before", value, bias);
}

/* Calibration must give the same codes whatever the tap register holds when training starts. */
static void run_tap_preset(const struct tb_case *self)
{
    static const enum rx_code calibrated[] = {RX_CODE_FE_OFFSET, RX_CODE_TRIM_DE, RX_CODE_TRIM_EE,
                                              RX_CODE_TRIM_DO, RX_CODE_TRIM_EO};
    struct rx_train_settings settings;
    struct rx_train_result from_zero, preset;

    rx_train_defaults(&settings);
    rx_train(&settings, &from_zero);
    verdict(self, from_zero.status == RX_TRAIN_LOCKED, "status %s from tap 0",
            rx_train_status_name(from_zero.status));

    settings.tap_start = TAP_PRESET;
    rx_train(&settings, &preset);
    report(&preset);
    verdict(self, preset.status == RX_TRAIN_LOCKED, "status %s from tap %d", rx_train_status_name(preset.status),
            TAP_PRESET);

    for (size_t index = 0; index < sizeof calibrated / sizeof calibrated[0]; index++) {
        enum rx_code code = calibrated[index];

        verdict(self, from_zero.codes.value[code] == preset.codes.value[code], "%s %d from tap %d, %d from tap 0",
                rx_code_fields[code].name, preset.codes.value[code], TAP_PRESET, from_zero.codes.value[code]);
    }
}

static const struct tb_case cases[] = {
    {"train", 0, run_train},
    {"prbs31", 0, run_prbs31},
    {"cal_fail", 0, run_cal_fail},
    {"trim_fail", 0, run_cal_fail},
    {"no_signal", 1, run_no_signal},
    {"cal_timeout", 0, run_cal_timeout},
    {"adapt_timeout", 0, run_adapt_timeout},
    {"lock_timeout", 0, run_lock_timeout},
    {"unmapped", 0, run_unmapped},
    {"tap_preset", 0, run_tap_preset},
    {"corner", 0, run_train},
    {"h2_between", 0, run_train},
    {"fe_offset", 0, run_train},
    {"ctle_from_0", 0, run_ctle_from_0},
    {"ctle_from_15", 0, run_ctle_from_15},
    {"ctle_from_0_prbs31", 0, run_ctle_from_0_prbs31},
    {"ctle_from_15_prbs31", 0, run_ctle_from_15_prbs31},
};

const struct tb_case *tb_find_case(const char *name)
{
    for (size_t index = 0; index < sizeof cases / sizeof cases[0]; index++)
        if (strcmp(cases[index].name, name) == 0)
            return &cases[index];
    return NULL;
}
