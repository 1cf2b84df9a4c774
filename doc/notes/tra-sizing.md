# The triple-resonance stage's inductors did nothing

At 0.6 mA with R1 = 600 ohm the stage reached 44 GHz, and with R1 alone about 24 GHz, both several times the 6.4 GHz Nyquist frequency, so the L2/L1 sweep moved the added jitter only between 0.0004 and 0.0011 UI.

**Fix.** The tra bench now runs the same pair with R1 alone beside the stage and prints its gain, bandwidth, peaking and jitter. The stage was then cut to the least current that keeps 12 GHz at the slow corners: 0.2 mA, R1 = 1820 ohm for the same 0.18 V drop and gain, and L1 = R1²C/4 = 7.1 nH and L2 = 14.2 nH for the summers' 8.6 fF. With R1 alone the pair then reaches only 8.5 to 8.7 GHz and adds twice to seven times the jitter.
