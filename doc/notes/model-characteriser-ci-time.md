# Characteriser time in CI

The characteriser runs about 17 times in CI (the model bench, the trim-polarity fault's rerun of it, the lane and lane_double), at about 60 CPU seconds each. CI was over its budget on the slower machine.

**Cause.** Two things cost time without telling us anything new. The front-end decks spent much of their time in operating points, because Newton from zero fails on BSIM-CMG devices after its 100 iterations, and only then does gmin stepping find the point. The centre run takes 16 of them, one for each fe_offset code, so it alone cost about 5 CPU seconds at tt. The timing run swept the aperture over 12 offsets from 8 to 52 ps after the source's clock edge, while the slicer turns from the new level to the old between 19 ps (ff_cold) and 31 ps (ss_hot) at every corner, and it drove each overdrive for six cycles, whose latch outputs repeat to 0.01 ps from one pair of cycles to the next.

**Fix.** The centre, DC, small-signal and CTLE-code decks go straight to gmin stepping (`.options noopiter`). Their outputs agreed with the old ones within a microvolt. The slicer transients keep Newton first, because their latches start decided, and a different path there moved a search waveform by 4% of its swing. The timing run sweeps the aperture from 12 to 40 ps and drives each overdrive for four cycles, so it runs 10 cycles instead of 14. At tt and ss_hot every timing figure stayed within 0.01 ps, and the tap's step shapes within 0.0002 of the step. Each threshold search round now ends a tenth of a period after its last read. Its two warm-up cycles stay, because with one the dlev threshold moved by one search step (0.8 mV) at ss_hot.

The table gives the characteriser's CPU seconds in ngspice, the mean of two runs of each version taken in turn on a busy machine (about 16 processes on 8 cores), where one run differs from the next by up to 15%.

| Corner | Before | After |
|---|---|---|
| tt | 57.1 | 46.2 |
| ss_hot | 61.5 | 48.0 |

The threshold search (13 to 18 s) and the timing run (18 to 23 s) are still three quarters of the cost. Both run at the 1 ps step that ASAP7 needs.
