# The tra bench measured a limiter

The tra bench drove the stage from a CTLE stage on code 8 with 200 mVppd at the source, which put about 570 mVppd on the stage's input. That is many times its linear range, so the jitter figure described a hard limiter, and no lane run ever drives the stage that way once the front end is linear.

**Fix.** The bench's CTLE stage sits on code 0. The stage's input is then about 110 mVppd at ss_hot, a little above what the lane puts there, and the added jitter reflects the stage's own bandwidth and peaking.
