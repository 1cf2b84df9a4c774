# Trained tap on its lower code failed the logic bench

Once the summers were linear, the logic bench's PRBS31 case failed its "no code on a rail" check with dfe_tap at 0, and the planted fault that inverts the tap update was caught only because one case's tap fell from 2 to 0.

**Cause.** The CTLE code that zeroes the second post-cursor leaves the first post-cursor at or below zero at tt and at the fast corners, so a correct loop rests the tap, which only subtracts, on its lower code. Training also started the tap at 0, where a loop with the wrong sign has nowhere to run.

**Fix.** The training code starts the tap at 16. The bench accepts a tap at 0 and treats its top code, and either rail of every other code, as a loop that ran away. With the sign inverted the tap now runs to 63 in both lock cases, and the clean design passes all ten cases.
