# Run folders of signoff sim keep no exit status

A bench that fails at a crossing can leave a run folder that looks like a short, clean run, so a collector that reads only the folder would miss the failure.

**Cause.** The folder keeps each corner's command.log (the bench's stdout and stderr together) and spec/values.csv, which holds only the rows. Nothing in it records the bench's exit status, and slicer and demux_timing have no row, so their values.csv is empty at every corner. A probe bench that printed one figure and then exited with 1 left exactly such a folder, and only the line that `signoff sim` printed for that corner said that it failed.

**Fix.** `make crossed` keeps the output of each `signoff sim` as FOLDER.log beside the run folder, and bench/crossed.py takes each corner's outcome from its line there. A corner that signoff refused, a stray line in the command.log of an accepted run, or a main figure that is not printed is shown as a failed run in doc/crossed_corners.md, and a missing sim log, command.log or values.csv stops the collector.
