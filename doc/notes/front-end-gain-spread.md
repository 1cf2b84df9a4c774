# Front-end gain moved twice as much as the slicer range allows

Once the summers were linear, the data level at the summer output at ss_cold came out 1.95 times that at ss_hot at the same codes. An eye of 120 mVppd at ss_hot then needed about 140 mV of data level at ss_cold, beyond the 139 mV that dlev reaches there.

**Cause.** Every gain in the path is set by the gm of devices near weak inversion, which rises by about half from 125 °C to -40 °C: the triple-resonance stage by 1.42, the summer by 1.2 and the CTLE by 1.14.

**Fix.** The CTLE tails are stacked (see the note on CTLE gain at cold) and the summer is degenerated, and the triple-resonance pair has split tails with 120 ohm between them, which spends 0.9 dB of its gain margin at ss_hot. The ratio is now about 1.8. A PMOS bleed in parallel with R1 flattened the stage further, to 2.2 dB between ss_hot and ss_cold, but its output cm then fell by 27 mV at the ends of the offset DAC's range, against the 10 mV row, because a side that the pair turns off has nowhere to send its bleed current. It was not kept.
