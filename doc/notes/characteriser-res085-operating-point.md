# Characteriser's operating point at ss_cold with res_scale 0.85

`make eye_res085` (commit e6be4b7) gave no value at ss_cold: the lane bench stopped in the characteriser, whose DC deck found no operating point. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed ("timestep too small"). ss_hot with the same override ran to the end (0 of 184 errors, 66.7 mVppd).

**Cause.** Not found. The case lies outside the locked corners (ss at -40 C with the passives at their low end). Since the last run of this case that worked (commit ed4a831) the characteriser's DC decks skip Newton from the start and go straight to gmin stepping (`.options noopiter`, to save CPU), and the slicer, the summer's dump pair and the reference diode are drawn as fingers again. Either could be the cause, and neither was tried alone.

**Fix.** None yet. The case stands in signoff/pending as eye_res085_ss_cold. The next step is to rerun the DC deck from the run folder with Newton first and, if that converges, to let the characteriser fall back to it.
