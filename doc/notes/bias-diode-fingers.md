# Reference diode drawn as fingers

The offset bench put the spread of nbias's current at 11.6% (ss_hot) to 15.7% (tt) sigma over its 30 seeds, because the single 4-fin reference diode carries one 10 mV threshold offset for every current in the lane (review C3). We drew the diode as four 1-fin fingers, each its own device, which should halve that.

**What failed.** In CI on that revision the lane's operating point at tt failed ("Timestep too small; initial timepoint: trouble with node iref"), and so did the characteriser's direct-current deck at ss_cold, in the lane, model and lane_double benches alike. The four fingers are the same circuit as the 4-fin device at nominal, so this is the operating-point search losing its way at the diode node, not a change of bias.

**Fix.** The diode went back to one 4-fin device, and C3's mismatch part stays open (c3_reference_diode in signoff/pending). Fingers need an operating point that converges at every corner first, for example a nodeset on nbias in the decks.
