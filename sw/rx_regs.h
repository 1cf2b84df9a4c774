/* Rusona register map */
#ifndef RX_REGS_H
#define RX_REGS_H

#define RX_CTRL         0x00u
#define RX_STATUS       0x04u
#define RX_CTLE_CODE    0x08u
#define RX_DFE_TAP      0x0Cu
#define RX_DLEV         0x10u
#define RX_FE_OFFSET    0x14u
#define RX_TRIM_DE      0x18u
#define RX_TRIM_EE      0x1Cu
#define RX_TRIM_DO      0x20u
#define RX_TRIM_EO      0x24u
#define RX_PRBS_ERRORS  0x28u
#define RX_PRBS_WORDS   0x2Cu
#define RX_T_BIAS       0x30u
#define RX_T_CAL        0x34u
#define RX_T_ADAPT      0x38u
#define RX_T_LOCK       0x3Cu
#define RX_LMS_GAIN     0x40u
#define RX_CAL_SAMPLES  0x44u
#define RX_ALIGN        0x48u
#define RX_ID           0x4Cu

#define RX_ID_VALUE     0x52534E41u

/* CTRL */
#define RX_CTRL_START       (1u << 0)
#define RX_CTRL_ABORT       (1u << 1)
#define RX_CTRL_PRBS31      (1u << 2)
#define RX_CTRL_MANUAL      (1u << 3)
#define RX_CTRL_ADAPT_DLEV  (1u << 4)
#define RX_CTRL_ADAPT_TAP   (1u << 5)
#define RX_CTRL_ADAPT_CTLE  (1u << 6)

/* STATUS */
#define RX_STATUS_PHASE(v)   ((v) & 0x7u)
#define RX_STATUS_RESULT(v)  (((v) >> 4) & 0xFu)
#define RX_STATUS_CAL_FAIL   (1u << 8)
#define RX_STATUS_PRBS_LOCK  (1u << 9)
#define RX_STATUS_DONE       (1u << 10)
#define RX_STATUS_CTLE_HELD  (1u << 11)

enum rx_phase {
    RX_PHASE_IDLE = 0,
    RX_PHASE_BIAS = 1,
    RX_PHASE_CAL = 2,
    RX_PHASE_ADAPT = 3,
    RX_PHASE_LOCK = 4,
    RX_PHASE_DONE = 5
};

enum rx_result {
    RX_RESULT_BUSY = 0,
    RX_RESULT_LOCKED = 1,
    RX_RESULT_NO_SIGNAL = 2,
    RX_RESULT_CAL_FAIL = 3,
    RX_RESULT_CAL_TIMEOUT = 4,
    RX_RESULT_ADAPT_TIMEOUT = 5,
    RX_RESULT_LOCK_TIMEOUT = 6
};

/* code widths */
#define RX_CTLE_BITS    4
#define RX_CODE_BITS    6
#define RX_TIMEOUT_MAX  0xFFFFFFu

/* LMS_GAIN and CAL_SAMPLES */
#define RX_LMS_GAINS(dlev, tap, ctle) \
    (((unsigned)(dlev) & 0xFu) | (((unsigned)(tap) & 0xFu) << 4) | (((unsigned)(ctle) & 0xFu) << 8))

#endif
