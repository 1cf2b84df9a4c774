# Planted front-end offset in the lane

The slow-corner lane is run with a three-sigma front-end offset planted as delvtrand on one input device, and the fe_offset code that training finds must take it out. Two things went wrong on the way.

**A plant on the first CTLE stage can't reach the offset.** The CTLE attenuates by about 14 dB at DC and compresses, so at ss_hot a delvtrand on the first stage's input device moves the tra input by at most +33 mV (and -82 mV the other way, at an unphysical 0.6 V), against the 120 mV asked for. The lane bench refuses such a plant with the reach it found. The `lane_offset` target therefore plants on the tra's input device, where the delvtrand is the offset at the tra input itself. The CTLE site stays available for offsets it can carry (LANE_PLANT_SITE=ctle_stage1).

**The characteriser failed with the offset planted.** Its DC run swept the front end at fe_offset code 0, and with 120 mV at the tra input the tra sat in limiting over the whole sweep, so the summer's transfer never crossed zero. The small-signal run had the same fault, only silently. The characteriser now first looks for the fe_offset code that brings the tra output nearest zero (every fourth code, at zero input), and runs the DC and small-signal decks at that code. The tra's table is taken about its own zero crossing, and the front end's offset is the CTLE's at code 0 less that crossing. Without a plant the code is 0 and the parameters agree with the earlier ones to about 1e-9 V.

**On the product, neither slow corner closed.** With the finger-drawn slicer, dump pair and diode and the slicer's complements from the logic (`make lane_offset` on the circuits of commit f5d582a), the characteriser's summer fit missed its 2% bound at ss_hot (2.5%), as it had on commit ed4a831, and at ss_cold the model's training ended in adapt_timeout: calibration took out the 82 mV with fe_offset -18 and trims of -2, and adaptation then ran from 5.8 to 35.8 us without reaching lock (ctle 6, tap 4, dlev 43). The cause of the slow adaptation was not found, and no fix was made; lane_planted_offset stays unmet in signoff/pending after these three recorded runs.

**Closed once the training and the characteriser were mended.** The ss_cold time-out was the CTLE dithering between two codes and dragging dlev and the tap with it (doc/notes/adaptation-ctle-hold.md), and the ss_hot stop was the summer fit judged on its own (doc/notes/model-summer-cascade-fit.md). With both mended, and the plant set to three times each corner's own front-end sigma (74 mV at ss_hot, 93 mV at ss_cold), `make lane_offset` on commit 36117cf trained in 10.85 and 13.41 us and ran 0 errors in 208 bits at both corners.
