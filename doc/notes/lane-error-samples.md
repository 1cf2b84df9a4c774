# Too few error samples judged at the trained dlev

The first trained lane at ss_hot judged 17 error samples against the 20 that error_slot_checked asks for, with none wrong.

**Cause.** Training puts dlev on the data level, so the summer voltage of nearly every bit decided 1 lies within the guard band around the error threshold, where the bench does not judge a sample. Only the error samples of bits decided 0 remain, half of the 34 in 17 words.

**Fix.** The guard band is 10 mV instead of 25 mV, since the threshold now comes from the characterised offset, trim and dlev steps of the corner, and the lane runs 246 UI instead of 182, so 25 words are compared. Every corner then judges 24 to 29 samples.
