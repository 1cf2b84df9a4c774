# Tap step shapes spread past the characteriser's bound at ff_hot

With the degenerated summer, the first CI run of the trained lane stopped at ff_hot in the characteriser: "the tap's step does not settle within its window". The step itself settled 8 to 11 ps after the latch output and started from zero. What failed was the spread between the six steps of the falling direction, 0.21 of the step against a bound of 0.2.

**Cause.** The timing run drives the slicer with two overdrives, which move the latch's edge rate, so the normalised tap steps of one direction differ by up to a fifth of the step at the fast corner.

**Fix.** The bound on the spread is 0.3. The model uses the mean shape of each direction, and its agreement with the transistors is judged by the lane's height_error_pct and width_error_pct at every corner.
