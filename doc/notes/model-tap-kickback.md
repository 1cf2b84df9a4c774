# Tap settling hidden by slicer kickback

The tap's settling was first fitted as a delay and a time constant on the even summer of a two-path deck, and came out as 0.7 ps after a 2.3 ps delay.

**Cause.** The odd latch toggles just as CK falls, and the even slicers, resetting then, kick back onto the same summer output. The two moves overlapped. On a clean summer the tap's step is not first order either: the latch's complement output moves first, so the step starts about 5 ps before the latch output's mid-rail crossing, overshoots by a quarter, and its shape depends on the direction of the latch output.

**Fix.** The odd latch drives the tap gates of a third summer whose slicers are capacitors of their input capacitance, as the model adds no kickback. The model takes the measured step, from 0 to 1 on a 1 ps grid against the latch output's crossing, once for each direction.
