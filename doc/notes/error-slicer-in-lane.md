# Error slicers in the lane sit above their characterised threshold

On the 1.5 ps lane (commit 310b99e) error_slot missed at ss_cold by one sample: an error sample of a 1 read 0 while the summer was 10.2 mV above the error slicer's threshold as the characteriser gives it, just outside the bench's 10 mV guard band.

**What the runs show.** Over the whole run the error slicers never decide 1 at tt and ss_cold, although many 1s reach 2 to 10 mV above the characterised threshold. At ss_hot they do switch, and the switch lies between 4.7 and 4.8 mV above it. The characteriser's threshold search, rerun at ss_cold and tt with dlev at codes 16, 32, 40 and 46, agrees with its own line through codes 0 and 63 within 1.1 mV (124.3 against 123.2 mV at code 46, ss_cold), so the dlev DAC is linear enough and the trim and dlev codes reach the cell as the model assumes.

**Cause, not yet confirmed.** The search drives one slicer from a 50 ohm source at the summer's common mode. In the lane the error slicer shares the summer's outputs with the data slicer, behind the summer's load resistors, so the data slicer's kick while it resolves a 1 and the summer's output impedance are in its threshold and not in the search's. The trims differ too: -6 at ss_cold, -5 at tt, -1 at ss_hot, and the offset grows with them, which a share of the trim DAC acting differently in the lane would also give.

**Why it showed only now.** Training puts dlev on the data level, so nearly every 1 falls inside the guard band, and the samples judged were almost all of 0s, which read 0 whatever the error slicer's threshold. The 1.5 ps step moved one 1 from inside the band to 0.2 mV outside it.

**Fix, not made yet.** Characterise the error slicer's threshold in its place, behind the summer and beside the data slicer, at the trained codes, and use it in the model and in the lane's check. Until then error_slot stands in signoff/pending.
