# Demux timing bench ran too long

The first demux_timing bench took about 6 CPU minutes a corner with a 1 ps step through the whole run.

**Cause.** Almost all of the time goes into evaluating the BSIM-CMG devices, about 7 ms a Newton iteration for the 614 devices of two demuxes, the divider and the clock buffer.

**Fix.** The bench takes the clock figures from a short 0.5 ps run and the register timing from an 11.6 ns run at a 2 ps step. The figures moved by under 0.1 ps and the bench now takes 3 to 4 CPU minutes a corner.
