# Lane bench simulated a fifth of its run with nothing arriving

The lane took about 15 CPU minutes a corner, and 53 UI of its 234 UI went by before the first bit reached the pads.

**Cause.** The channel's bulk delay (52.8 UI) is a lossless T line per side, and the transmitter holds zero differential until its first bit, so the receiver sat idle through the flight. Idle steps cost as much as data steps (about 33 CPU seconds per simulated ns either way at tt), because device evaluation sets the cost and the clocks keep every flop switching.

**Fix.** The channel subcircuit takes its T lines' delay as the parameter line_delay, and the lane passes one 48 UI (3750 ps) shorter. That is six clk_div periods, so the clock phase, the path split and the word boundary stay where they were against the data, and the same sent bits are compared. The bench runs 182 UI instead of 230 and adds the cut back to the measured flight. It also saves only the vectors it reads, which leaves every value as it was, takes about 3% off the CPU time and cuts a run's memory from 500 MB to 105 MB. Run side by side with the old bench on the first lane's circuit and codes, a lane now takes 11.8 CPU minutes against 15.0 at tt and 8.0 against 10.1 at ss_hot, with 0 errors in the same 136 bits and the eyes within 0.2%.

We tried three more cuts and kept none:

| Cut | Result |
|---|---|
| KLU in place of the default solver | 1% slower over 3 ns of the lane |
| 2 ps step | 13 to 17% faster at tt and ss_hot, same bits and eyes within 0.3% at four corners, but ff_cold stopped at 77 ps with "timestep too small" |
| less settling before the compared window | the channel's pulse response still holds 17% of its main cursor beyond 20 UI, so the 20 UI stay |

The comparison cannot start earlier either. A bit reaches its word at clk_div 14.6 UI after it reaches the pads, against the 15 UI the bench allows.
