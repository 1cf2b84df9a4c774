# Summers limited on every bit

At tt both summer outputs sat flat at about ±180 mV, so the eye height was the summer's clipped swing, and the DFE tap and the error slicer saw a level that did not depend on the channel.

**Cause.** The CTLE and the triple-resonance stage had about 8 dB of low-frequency gain, so the 309 mVppd at the pads reached the summer as about ±380 mV, while its undegenerated pair compressed by 1 dB at ±96 mV in (112 mV out). The triple-resonance stage itself was driven past its own ±66 mV.

**Fix.** The CTLE stages are degenerated harder (1720 ohm), so the front end loses about 14 dB at low frequency and the triple-resonance stage stays linear. The summer's pair is degenerated with split tails (300 ohm, 0.5 mA a side) and runs off 260 ohm loads with no shared resistor, which raises its 1 dB compression point to 130 to 200 mV out over the corners. At the codes that zero the second post-cursor the data level at the summer output is now 0.35 to 0.65 of that point.
