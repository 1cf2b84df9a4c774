# Slicer memory stopped the offset bench

With every wire load doubled (WIRE_SCALE=2) the offset bench stopped at ss_hot on its own consistency check, so the table of wire margins had no residual there.

**Cause.** Within one threshold search a slicer decided 0 at 6.871 mV and 1 at 6.252 mV, 0.62 mV apart, against the 0.5 mV that the bench allowed between two decisions. A slicer's threshold moves by a few tenths of a millivolt with its recent decisions, and the doubled wires move it further. A fixed 0.5 mV limit sat inside that spread, so a row met with several millivolts of margin could fail on one seed.

**Fix.** The bench treats such a disagreement as the slicer's memory. It widens the bracket by the memory, adds each slicer's largest memory to its residual at every tap code, and prints the largest memory of the run as offset.slicer_memory_mv. It stops only where a memory exceeds one trim step of the slicer with no mismatch (3.29 mV at ss_hot), because the trim code itself is then in doubt. Unit tests run the bracket on the 0.62 mV case, which now passes with the memory added, and on a 3.67 mV case, which stops the bench with the trim step in its message.

With doubled wires at ss_hot the bench now runs to the end and gives a residual of 5.71 mV. No search in that run disagreed with itself (slicer_memory_mv is 0), because the searches' inputs no longer fall where they did, so the 0.62 mV case did not recur there.
