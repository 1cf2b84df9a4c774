/* Bring-up and training of the receiver */
#ifndef RX_TRAIN_H
#define RX_TRAIN_H

#include <stdint.h>

/* The first six match STATUS.result; sw_error is the software's own. */
enum rx_train_status {
    RX_TRAIN_LOCKED = 1,
    RX_TRAIN_NO_SIGNAL = 2,
    RX_TRAIN_CAL_FAIL = 3,
    RX_TRAIN_CAL_TIMEOUT = 4,
    RX_TRAIN_ADAPT_TIMEOUT = 5,
    RX_TRAIN_LOCK_TIMEOUT = 6,
    RX_TRAIN_SW_ERROR = 7
};

struct rx_train_settings {
    uint32_t t_bias, t_cal, t_adapt, t_lock;
    unsigned gain_dlev, gain_tap, gain_ctle;
    unsigned cal_samples;
    unsigned ctle_start, tap_start, dlev_start;
    int prbs31;
    int adapt_dlev, adapt_tap, adapt_ctle;
    uint32_t poll_clocks;
};

enum rx_code {
    RX_CODE_CTLE,
    RX_CODE_DFE_TAP,
    RX_CODE_DLEV,
    RX_CODE_FE_OFFSET,
    RX_CODE_TRIM_DE,
    RX_CODE_TRIM_EE,
    RX_CODE_TRIM_DO,
    RX_CODE_TRIM_EO,
    RX_CODE_COUNT
};

struct rx_codes {
    int value[RX_CODE_COUNT];
};

struct rx_train_result {
    enum rx_train_status status;
    struct rx_codes codes;
    int ctle_held;
    uint32_t waited_clocks;
};

struct rx_code_field {
    const char *name;
    uint32_t address;
    unsigned bits;
    int is_signed;
};

extern const struct rx_code_field rx_code_fields[RX_CODE_COUNT];

void rx_train_defaults(struct rx_train_settings *settings);
enum rx_train_status rx_train(const struct rx_train_settings *settings, struct rx_train_result *result);
void rx_read_codes(struct rx_codes *codes);

const char *rx_train_status_name(enum rx_train_status status);
int rx_code_value(uint32_t raw, unsigned bits, int is_signed);
int rx_code_on_rail(int value, unsigned bits, int is_signed);
uint32_t rx_poll_budget(const struct rx_train_settings *settings);

#endif
