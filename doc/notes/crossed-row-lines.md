# Sim logs of benches with rows carry row lines

The collector stopped on the first tra_offset run with an unparsed line in the sim log, although the run was sound.

**Cause.** For a bench that a row holds, `signoff sim` ends its output with one line a row, such as `row dac_common_mode, met on the schematic: 7.418 mV (at most 10) at ff_hot_665mv_r115; ...`. The slicer and demux_timing benches have no row, so their logs never had such a line and the parser took every line that was not a corner or the netlist line for garbage.

**Fix.** bench/crossed.py skips a line of the form `row NAME, met`, `row NAME, missed` or `row NAME, not measured`, because it judges every row again from values.csv at each corner. Any other line still stops the collector.

The locked corners of the redesigned blocks run separately from their crossings, so the collector now also takes one bench from several run folders and merges them. A corner given in two folders stops it.
