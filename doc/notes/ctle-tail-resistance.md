# CTLE gain rose at the cold corners

With 2000 ohm of degeneration the CTLE stage gave 0.43 at dc where its resistors and pair allow 0.34, and 10% more at ss_cold than at ss_hot.

**Cause.** A single 90-fin tail at 0.19 V drain voltage (ss_cold) is near its knee, and its output resistance sits in parallel with half the degeneration resistor. With ideal tails the stage gave 0.34 and only 5% more at cold.

**Fix.** Each tail is a stack of two devices on nbias (280 fins over 140 fins). The lower device sits in triode and the upper one acts as its cascode, so the degeneration is the resistor again, at the same 0.43 mA a side.
