# Channel correction drifted

Multiplying the lumped-loss correction into the targets pass after pass made the loss scale climb from 1.38 to 1.69 without settling.

**Cause.** Each pass chased the ripple of the previous cell fit, and the accumulated factor amplified it.

**Fix.** The correction is recomputed from the ladder-to-continuous ratio on every pass instead of being accumulated, so the passes converge.
