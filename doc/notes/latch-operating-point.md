# Operating point stalled on balanced latches

Benches with a StrongARM and its latch could fail their operating point, and .ic and .nodeset each failed on some deck.

**Cause.** A regenerative latch has a balanced operating point that Newton iteration finds hard to leave.

**Fix.** The slicer and dfe_loop benches start with CK high and a large input, so every latch starts decided. The lane converges as it is, because its flops and slicers start from the clocks' initial levels.
