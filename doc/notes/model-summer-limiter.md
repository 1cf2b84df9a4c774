# Model eye height 7% low with a tanh limiter

The first model fitted each block's DC transfer with `limit * tanh(gain * x / limit)` and put it ahead of the block's filter. Against the transistor front end at ss_hot (hand-set codes, 100 UI of PRBS7) its summer eye was 7.0% low in height, while the width agreed within 0.2%.

**Cause.** The summer stays linear further than a tanh and then limits harder. The fit traded the two, so its gain at zero came out 1.15 where the summer's small-signal gain is 1.07, and the filter's own DC gain then scaled the limit down to 174 mV against the summer's 179 mV.

**Fix.** Each block now carries its measured DC transfer as a table, divided by its filter's DC gain, so the block reproduces the transfer at DC and its small-signal response elsewhere. The same run then agreed within 1.95% in height and 0.1% in width.
