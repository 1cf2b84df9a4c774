# Characteriser operating points and CI time

The characteriser runs about 17 times in CI (the model bench, the trim-polarity fault's rerun of it, the lane and lane_double), at about 60 CPU seconds each. CI was over its budget on the slower machine.

**Cause.** The front-end decks spent much of their time in operating points. Newton from zero fails on BSIM-CMG devices after its 100 iterations, and only then does gmin stepping find the point. The centre run takes 16 of them, one for each fe_offset code, so it alone cost about 5 CPU seconds at tt. The threshold search also simulated most of a period after the last decision it reads.

**Fix.** The centre, DC, small-signal and CTLE-code decks go straight to gmin stepping (`.options noopiter`). Their outputs agreed with the old ones within a microvolt, and the per-stage CPU fell by about a half in the centre run and a third in the other three. The slicer transients keep Newton first, because their latches start decided, and a different path there moved a search waveform by 4% of its swing. Each search round now ends a tenth of a period after its last read. The ctle codes and the check code are swept from 10 MHz only, which saved no measurable time but keeps those decks to the band they serve.

The table gives the characteriser's CPU seconds in ngspice, the mean of two runs of each version taken in turn on a busy machine (about 16 processes on 8 cores), where one run differs from the next by up to 15%.

| Corner | Before | After |
|---|---|---|
| tt | 62.9 | 56.3 |
| ss_hot | 62.6 | 54.5 |

The timing run (24 to 31 s) and the threshold search (16 to 19 s) are now three quarters of the cost, and neither was changed. Both run at the 1 ps step that ASAP7 needs, and every cycle of the timing run carries one point of the aperture sweep.
