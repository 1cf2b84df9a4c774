# make lane ran silent and ended in an error although the lane worked

On a fresh clone `make lane` ran for many minutes without a word and then stopped with make's Error 1, while the lane itself had compared its bits with no error and left its eye plot in build/.

**Cause.** `signoff sim` prints nothing until the bench has finished, and it exits non-zero whenever a row of the bench prints no value. The model's agreement rows are fed by the lane bench but wait for the model, so they are never measured yet.

**Fix.** The lane bench reports on stderr what it is doing, and during the transient the simulated time against the stop time every 5%, taken from the progress lines that ngspice prints in batch mode. signoff writes the bench's output to command.log in the run folder as it comes, so the `lane` target follows that file while `signoff sim` runs. At the end it prints signoff's output, and it ends 0 only when every row with a value is met, every row without one is listed in signoff/pending, and the eye plot exists. It then gives the plot's path. A lane that misses a row or crashes still ends non-zero.
