# First post-cursor went negative before the second one reached zero

With the more degenerated CTLE, stage 2 on its old fixed code 4 boosted the high frequencies so much that the first post-cursor at the summer output was -6% to -50% of the main cursor at every stage-1 code that zeroed the second post-cursor. The one-direction DFE tap cannot cancel that, and sign-sign LMS would park it at zero.

**Fix.** Stage 2 sits on code 0, where it is a flat attenuator with only its parasitic zero, and stage 1 does all the peaking. The bank LSB is 17 fF, which puts the code that zeroes the second post-cursor near 6.5 at the slow corners, 8.4 at tt and 11.7 at the fast ones, with the first post-cursor within a few mV of zero there.
