# Error slicers in the lane sit above their characterised threshold

On the 1.5 ps lane (commit 310b99e) error_slot missed at ss_cold by one sample: an error sample of a 1 read 0 while the summer was 10.2 mV above the error slicer's threshold as the characteriser gives it, just outside the bench's 10 mV guard band.

**What the runs show.** Over the whole run the error slicers never decide 1 at tt and ss_cold, although many 1s reach 2 to 10 mV above the characterised threshold. At ss_hot they do switch, and the switch lies between 4.7 and 4.8 mV above it. The characteriser's threshold search, rerun at ss_cold and tt with dlev at codes 16, 32, 40 and 46, agrees with its own line through codes 0 and 63 within 1.1 mV (124.3 against 123.2 mV at code 46, ss_cold), so the dlev DAC is linear enough and the trim and dlev codes reach the cell as the model assumes.

**Cause, not yet confirmed.** The search drives one slicer from a 50 ohm source at the summer's common mode. In the lane the error slicer shares the summer's outputs with the data slicer, behind the summer's load resistors, so the data slicer's kick while it resolves a 1 and the summer's output impedance are in its threshold and not in the search's. The trims differ too: -6 at ss_cold, -5 at tt, -1 at ss_hot, and the offset grows with them, which a share of the trim DAC acting differently in the lane would also give.

**Why it showed only now.** Training puts dlev on the data level, so nearly every 1 falls inside the guard band, and the samples judged were almost all of 0s, which read 0 whatever the error slicer's threshold. The 1.5 ps step moved one 1 from inside the band to 0.2 mV outside it.

**Measured in place.** bench/error_threshold.py (`make error_threshold`) rebuilds a lane run's two paths at its trained codes, the bias cell and the clock buffer, drives each summer's inputs with a staircase at the tra output's common mode and finds the summer output level at which each error latch flips, after twelve periods of alternating levels, because the error slicer's threshold creeps by a few mV over the first eight periods after the operating point. On the lane runs of commit 310b99e it gave, against the characterised threshold: +10.6 mV at tt, +12.6 mV at ss_cold, +5.4 mV at ss_hot (the lane's own switch lay 4.7 to 4.8 mV above) and +5.7 mV at ff_hot, the same on both paths. At ff_cold its first transient stops at 28.75 ps with "timestep too small" at node iref, so it has no figure there. Each corner took 124 to 170 CPU s. Judged against these thresholds in an offline rerun of the saved waveforms, the lanes had 0 mismatches in 48, 48, 25 and 24 judged samples at tt, ss_cold, ss_hot and ff_hot.

**Fix, not made yet.** The error slicer's threshold must be characterised in its place for the model, so that training puts dlev where the transistors switch, and the lane's check must use the same figure. The tool above costs too much to run in every lane in CI as it stands, and it stops at ff_cold. Until then error_slot stands in signoff/pending.
