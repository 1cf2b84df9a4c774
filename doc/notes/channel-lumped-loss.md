# Channel fit lost too much at high frequency

The first fit of the channel ladder gave 0.4 dB too much loss at 6.4 GHz and 4.7 dB too much at 20 GHz.

**Cause.** A lumped section does not lose Re(u) like the continuous line it stands for, but Re acosh(1 + u²/2), which grows faster once the section's loss is no longer small against its reactance.

**Fix.** channel/gen_channel.py lowers the skin and dielectric cell targets by the ratio of lumped to continuous loss, recomputed on each of five fixed passes. What remains is the ±2% ripple of the cell fit.
