# Lane step past 1.5 ps stops at the odd slicers' first decision

Above 1.5 ps the ff_cold lane stops about 29 ps into its transient with "timestep too small ... trouble with node iref", and the error-threshold deck stops the same way at 28.75 ps on its own 1.5 ps step. The message points at the bias cell's reference, but the bias cell is not the cause, and a decoupling capacitor on iref changes nothing.

**What the runs show.** We cut the CI lane deck of commit b5c17be (the circuits and trained codes of this branch) to its first 100 ps and ran it on one ngspice thread.

- At ff_cold, 1.75, 2 and 2.5 ps stop at 29.09, 29.43 and 28.75 ps. Each time ngspice has cut the step to 1e-12 of its largest and Newton still fails. 1, 1.25 and 1.5 ps run through.
- With 100 fF from iref to ground the 2 ps deck stops at the same 29.43 ps, although iref then stays within 1 uV. The error-threshold deck with the same capacitor stops at the same 28.75 ps.
- iref is the first node of the matrix after the supply. With the Iref line moved below the channel, the same stop names rxp, which carries 150 fF of pad.
- Every stop falls on the odd path's first decision. The bench holds CKN low for the first 25 ps, so CKB rises from 26 to 32 ps and the odd slicers leave reset for the first time. Between the 1.5 and 2 ps runs the odd slicers' tail nodes differ by 64 mV at 28 ps, and no other node by more than 23 mV (CKB itself, 22 mV).

**Cause.** The Newton iteration loses its way as the odd slicers regenerate for the first time, and ngspice then reports the first node in its matrix that fails the convergence test, which is iref in both decks. In reset the slicer's tail floats with 0.85 fF on it at ff_cold (0.13 fF of it the wire load), against 4.3 fF once the input pair conducts, and the 12-fin tail device kicks it through its gate overlap as CKB rises. Whether a step passes the event is close to chance. A 2 fF load on the clock buffer's bn node lets 2 ps through and stops 1.75 and 2.5 ps at 31 ps. Doubling every wire load stops 2 ps at 30.0 ps and lets 1.75 and 2.5 ps through. Capacitance on the slicer's own nodes clears it at every step we tried:

| ff_cold deck, first 100 ps | 1.5 ps | 1.75 ps | 2 ps | 2.25 ps | 2.5 ps |
|---|---|---|---|---|---|
| as drawn | runs | stops at 29.09 ps | stops at 29.43 ps | | stops at 28.75 ps |
| 100 fF on iref | | | stops at 29.43 ps | | |
| slicer tail wire load 0.5 fF | | runs | runs | | stops at 28.75 ps |
| slicer tail wire load 1 fF | | runs | runs | | runs |
| slicer tail wire load 2 fF | runs | runs | runs | runs | runs |
| slicer xp and xn wire loads 2 fF | | runs | runs | | runs |

At tt, ss_hot, ss_cold and ff_hot the first 100 ps run at 1.75, 2 and 2.5 ps as drawn. Gear integration also runs the ff_cold deck at 1.75, 2 and 2.5 ps, but it is a simulator setting and leaves the slicer as it is.

**Fix, not made.** The bias cell is left as it is. The cure belongs in the slicer, whose tail (or xp and xn) should carry the wiring capacitance of a drawn slicer. With the tail's wire load at 1 fF, the whole ff_cold lane deck runs at 2 ps (17.66 ns in 589 CPU s, against 684 s for the CI transient at 1.5 ps), and the error-threshold deck at ff_cold runs its first round to the end. That load changes the slicer's speed and kickback, so the slicer's characterisation and the model's fit must be redone before any lane figure at the new step counts. Until then the lane stays at 1.5 ps.

Note that the 1.5 ps lane passes the same event by chance, as the error-threshold deck shows. A change in the slicer, the clock buffer or the wire loads can stop the ff_cold lane at 1.5 ps as well.

**Lane runs.** `signoff sim` of the lane on this branch, one corner at a time beside other work. CPU s is the bench's own cpu_s, or user plus system of `signoff sim` for the runs that stopped. The baseline is the CI run of commit b5c17be.

| Corner and step | Transient CPU s | CPU s | Errors | Eye height, width | e_checked, mismatches | Model agreement (height, width) |
|---|---|---|---|---|---|---|
| tt, 1.5 ps (CI) | 676.7 | 740.2 | 0 in 184 | 150.05 mV, 0.9171 UI | 23, 0 | 0.95%, 0.31% |
| tt, 1.5 ps | 681.0 | 744.4 | 0 in 184 | 150.05 mV, 0.9171 UI | 23, 0 | 0.95%, 0.31% |
| tt, 2 ps | 566.7 | 634.0 | 0 in 184 | 150.06 mV, 0.9148 UI | 23, 0 | 0.95%, 0.07% |
| ff_cold, 1.5 ps (CI) | 683.5 | 748.7 | 0 in 184 | 150.24 mV, 0.9164 UI | 22, 0 | 0.77%, 0.05% |
| ff_cold, 2 ps | stopped at 29.43 ps | 94.8 | | | | |
| ff_cold, 1.75 ps (run as 1.8 ps) | stopped at 29.10 ps | 89.9 | | | | |

At tt the 2 ps step saves 17% of the transient and 15% of the bench. Every eye, error and agreement figure of the 1.5 ps run on this branch equals the CI run's. At 2 ps the even eye is 150.62 mV and 0.9148 UI (150.80 mV and 0.9171 UI at 1.5 ps), and the odd eye 150.06 mV and 0.9199 UI (150.05 mV and 0.9201 UI). The lane deck prints the step with one decimal, so a STEP of 1.75 ps runs at 1.8 ps.
