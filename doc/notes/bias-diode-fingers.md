# Reference diode drawn as fingers

The offset bench put the spread of nbias's current at 11.6% (ss_hot) to 15.7% (tt) sigma over its 30 seeds, because the single 4-fin reference diode carries one 10 mV threshold offset for every current in the lane (review C3). We drew the diode as four 1-fin fingers, each its own device, which should halve that.

**What failed.** In CI on that revision the lane's operating point at tt failed ("Timestep too small; initial timepoint: trouble with node iref"), and so did the characteriser's direct-current deck at ss_cold, in the lane, model and lane_double benches alike. The four fingers are the same circuit as the 4-fin device at nominal, so this is the operating-point search losing its way at the diode node, not a change of bias.

**Fix.** The diode went back to one 4-fin device for a while. The failures came from the operating-point search, which met a singular matrix at zero bias and leaned on gmin stepping (doc/notes/lane-operating-point.md). With a 1e12 ohm shunt on every node and the lane's clocks starting low, the characteriser's and the lane's operating points converged at every corner with the four fingers, and the diode is drawn as fingers again. The offset bench then gives 4.7% sigma of nbias current at ss_hot.
