# Clock buffer left too much skew

With the cross-coupled pair between the two chains at a third of the stage driver (2 fins), a 3 ps skew at the clock inputs came out as 1.6 ps at CK and CKB, close to the 2 ps budget with nothing left for the wires.

**Cause.** The pair was too weak to pull the two stage-2 outputs into step against their own drivers.

**Fix.** The pair is half the stage driver (3 fins). The same 3 ps now leaves 1.1 ps, and the demux_timing bench measures 0.26 ps or less at every corner with the bench's own clocks.
