# Inductor slips hardly move the TRA jitter

With the TRA's bandwidth several times the 12 GHz budget, exchanging L1 and L2 gave 0.0008 UI of added jitter and an inductor written in pH 0.005 UI, both far inside the 0.04 UI row.

**Cause.** The stage's bandwidth margin hides any inductor slip that makes it wider or only a little narrower.

**Fix.** The planted TRA fault is an inductor written in microhenry, which the tra_jitter row does catch. Slips that only lose the triple-resonance peaking are left to the stretch row on the bandwidth ratio.
