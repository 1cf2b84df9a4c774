# Offset bench decks stopped on their time step

In CI the offset bench ran almost every threshold deck twice at tt, ff_hot and ff_cold (71 to 75 of about 75 a corner). Each deck stopped with a time step too small at 5 ps and was run again at 3 ps, which made those corners cost 600 to 740 CPU s against 350 to 490 at the slow corners.

**Cause.** There were two causes. Each deck began with the clock high and the preset input on the slicers, and the operating point found every slicer and its latch balanced (outp and outn near 0.27 V, q and qb near 0.35 V) instead of decided. The balance broke in the first picosecond of the run, and Newton then failed at every step down to 6e-24 s, even with a 0.1 ps first step. With the operating point mended, decks still stopped about 5 ps after the burst of fine steps ended, on a slow decision that was still regenerating while the step grew towards its limit. Cut off within 1 ps, the burst stopped 10 of 12 decks this way at tt, and fading over 5 ps it still stopped 14 of about 75 at 5 ps.

**Fix.** The deck sets the preset decision with a `.ic` (outp and q at vdd, outn and qb at 0), so the run starts from a decided slicer, the burst fades over 5 ps, and the step outside the burst is held to 4 ps, which costs about 3% more Newton iterations than 5 ps. At tt none of about 150 decks at 4 ps stopped, and at ss_cold and ff_cold none did either. A deck that stops all the same is still run again at 3 ps.

The thresholds did not move with the fix beyond the bench's own scatter. At tt the first deck's three bracketed slicers landed within 1 uV of the 3 ps run in CI, and the corner's residual came out at 5.98 mV as before.
