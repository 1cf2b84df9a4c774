# The triple-resonance stage loads the CTLE more than expected

With the real tra as its load, the second CTLE stage lost 0.8 dB of peaking against a 20-fin stand-in pair.

**Cause.** The tra's 200-fin input pair, chosen for its gain, has several times the stand-in's gate capacitance.

**Fix.** The frontend bench always loads the CTLE with the real tra. The code that zeroes the second post-cursor did not move, so no resize was needed.
