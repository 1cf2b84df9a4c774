# NAND latch gave the slicer hysteresis

A NAND SR latch on the StrongARM outputs gave the slicer about ±22 mV of hysteresis.

**Cause.** The NAND gates' input capacitance depends on the stored bit, so the two slicer outputs were loaded unequally by the previous decision.

**Fix.** sr_latch isolates each slicer output behind one skewed inverter and drives q and qb through separate pull-up and pull-down drivers with a minimum keeper. The hysteresis is now below 0.2 mV at code 0, at a cost of a slower latch (16 ps at ss_hot against a 10 ps budget, with slicer plus latch still inside 35 ps).
