# Summer fit over its bound with doubled wires

With every wire load doubled, the characteriser stopped at ss_cold with "summer: best fit is 2.0% off over the band, over 2%". The model, the training and both lanes then had no value at that corner.

**Cause.** The summer was fitted and judged on its own from 10 MHz to 40 GHz. It is nearly flat there and lags by 18 degrees at 40 GHz, about a quarter of a model step. Orders 1 and 3 cannot follow that lag within 2%, and the orders that can were refused because their response rose above 1.2 times the peak between 40 GHz and the Nyquist frequency. Neither matters much in the model, since the summer's only input is the tra, which is down to about a sixth of its DC gain at 40 GHz.

**Fix.** The summer's filter is now fitted behind the tra's fit, and both bounds apply to the cascade that the model steps. The error must stay within 2% of the cascade's peak from 10 MHz to 80 GHz, and the stepped cascade must stay below 1.2 times that peak up to the Nyquist frequency (102.4 GHz). The small-signal sweep now reaches 100 GHz. The band stops at 80 GHz, because near the Nyquist frequency a difference equation with real coefficients is almost real, while the cascade at 100 GHz is still 5% of its peak at a phase of 76 degrees (tt). With the band taken to 100 GHz, no order from 1 to 8 met both bounds at tt.

| Run | Summer order | Cascade error to 80 GHz | Deviation from 80 to 100 GHz, not judged |
|---|---|---|---|
| tt | 1 | 1.47% | 17.5% |
| ss_hot | 1 | 1.66% | 9.3% |
| ss_cold | 1 | 1.81% | 11.3% |
| ff_hot | 1 | 1.42% | 36.8% |
| ff_cold | 2 | 1.88% | 12.0% |
| ss_cold, wires doubled | 2 | 1.20% | 2.5% |
| ss_hot, 74 mV on the tra's input device | 1 | 1.45% | 8.5% |

Should the lowest order miss at some corner, the next ones have room, for example order 3 is 1.42% off at ff_cold. The summer's own filter now rises by up to 5.8 times its DC gain near the Nyquist frequency (ff_hot), where the tra has almost no gain. We check large-signal agreement with the transistors through the lane's height_error_pct and width_error_pct.
