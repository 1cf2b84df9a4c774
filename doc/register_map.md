# Rusona register map

The registers sit on an APB slave (rx_regs) clocked by the 400 MHz word clock. Addresses are byte addresses of 32-bit registers, and an access to any other address answers PSLVERR with read data 0. PREADY is always high, so every access takes the two APB cycles. Fields not listed read 0 and ignore writes.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] start: a write of 1 starts the sequencer from idle or done (self-clearing); [1] abort: a write of 1 returns the sequencer to idle (self-clearing); [2] pattern: 0 PRBS7, 1 PRBS31 for the checker; [3] manual: the codes below drive the lane directly, from the next word clock, and the sequencer stays idle; [4] adapt_dlev, [5] adapt_tap, [6] adapt_ctle: enable each LMS loop during adaptation (reset value 1 each) |
| 0x04 | STATUS | ro | [2:0] phase (0 idle, 1 bias, 2 calibration, 3 adaptation, 4 lock, 5 done); [7:4] result (0 busy or idle, 1 locked, 2 no signal, 3 calibration failed on a rail, 4 calibration time-out, 5 adaptation time-out, 6 lock time-out); [8] cal_fail; [9] prbs_lock; [10] done (result valid); [11] ctle_held: adaptation stopped the CTLE loop before it ended (valid with done) |
| 0x08 | CTLE_CODE | rw | [3:0] CTLE stage-1 code. Write sets the start value; read returns the code driving the lane (reset 0) |
| 0x0C | DFE_TAP | rw | [5:0] DFE tap code, as CTLE_CODE |
| 0x10 | DLEV | rw | [5:0] error slicer threshold code, as CTLE_CODE |
| 0x14 | FE_OFFSET | rw | [5:0] front-end offset code, two's complement, as CTLE_CODE |
| 0x18 | TRIM_DE | rw | [5:0] even data slicer trim, two's complement, as CTLE_CODE |
| 0x1C | TRIM_EE | rw | [5:0] even error slicer trim |
| 0x20 | TRIM_DO | rw | [5:0] odd data slicer trim |
| 0x24 | TRIM_EO | rw | [5:0] odd error slicer trim |
| 0x28 | PRBS_ERRORS | ro, clear on write | [31:0] bit errors counted by the checker while locked, saturating |
| 0x2C | PRBS_WORDS | ro, clear on write | [31:0] words checked while locked, saturating |
| 0x30 | T_BIAS | rw | [23:0] word clocks of bias and coupling settling before calibration (reset 2000, 5 us) |
| 0x34 | T_CAL | rw | [23:0] calibration time-out in word clocks (reset 1200, 3 us) |
| 0x38 | T_ADAPT | rw | [23:0] adaptation time-out in word clocks (reset 12000, 30 us) |
| 0x3C | T_LOCK | rw | [23:0] lock time-out in word clocks (reset 800, 2 us) |
| 0x40 | LMS_GAIN | rw | [3:0] dlev, [7:4] tap, [11:8] CTLE: log2 of the signed sum of error products that moves the code by one (reset 0x864) |
| 0x44 | CAL_SAMPLES | rw | [3:0] log2 of the words accumulated for each calibration decision (reset 3) |
| 0x48 | ALIGN | rw | [4:0] bit offset of the word boundary in the received stream: rx_word starts that many bits later |
| 0x4C | ID | ro | 0x52534E41 |

## Sequencer

A start loads the code registers as start values and runs the phases in order. The signal check comes after calibration, because a front-end offset beyond the reach of fe_offset holds every decision at one level until it is trimmed, and on a dead line slicer noise toggles the data decisions while no error sample reaches the detection level. Each phase ends in the done phase with its result when it fails or times out, and abort or manual returns the sequencer to idle with result 0. The codes keep driving the lane when the sequencer stops.

| Phase | What happens | Ends |
|---|---|---|
| bias | waits T_BIAS word clocks for the bias and the input coupling to settle | calibration |
| calibration | forces the DFE tap and dlev to 0, waits until the tap driving the lane reads 0, then raises cal_en and runs the offset search | adaptation when the search is done, result 3 if a search ended on a rail, result 4 at T_CAL |
| adaptation | first checks for a signal: with the tap at 0 and dlev at the detection level (code 8, about 20 mV), it waits until the lane has those codes, lets 8 words pass, and then looks for an error sample of 1 and a data 0 within 64 words. It then runs the LMS loops enabled in CTRL, starting from the tap and dlev start values, in windows of 1024 word clocks, and holds the CTLE code once it has settled (see below) | result 2 if the signal check sees no signal; lock at the end of a window in which no enabled code moved by more than one step from where the window began; result 5 at T_ADAPT |
| lock | runs the PRBS checker on CTRL.pattern | result 1 at lock, result 6 at T_LOCK |

One CTLE step moves the main cursor by about two dlev steps (three at ss_cold) and the first post-cursor by up to 2.6 tap steps. When the CTLE's best setting falls between two codes, the CTLE keeps stepping between them and drags dlev and the tap along, so no window would find every code still. The sequencer therefore holds the CTLE code at the first window end where the CTLE is within one step of where that window began, provided it has already reversed direction once or at least one whole window has passed. From then on the CTLE counts as still, and the tap and dlev are judged alone over the following windows. For example, with the zero of the second post-cursor half-way between codes 7 and 8 at tt, the CTLE steps 8, 7, 8 in the first two windows, is held at 8 at the second window end, and the next window locks. STATUS.ctle_held tells whether the hold was used. With adapt_ctle at 0 there is nothing to hold.

The offset search sets fe_offset first, on the decisions of all four slicers weighted alike, with the trims held at 0. It then searches the four trims together, each on its own slicer's decisions. Each step of a search waits 8 words for the new code to reach the decisions and then takes 2^CAL_SAMPLES words. A search that ends on the most negative or most positive code flags cal_fail.

The checker declares lock after 16 consecutive error-free words and drops it after 4 words in a row with errors, when it reseeds from the received bits. Its counters run while it is locked and clear when the sequencer leaves the done phase or on a write. The checker stays on in the done phase after result 1, and in manual mode.
