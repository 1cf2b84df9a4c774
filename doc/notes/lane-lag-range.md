# Lane bench compared slicer decisions at impossible lags

The first lane bench searched the slicer decisions against the sent bits over lags from -230 to +229. At the ends of that range almost nothing overlaps, so a lag comparing one bit with no error could beat the true one, and at -230 nothing could be compared at all and the search stopped with an error.

**Cause.** The lag range was not tied to the lengths of the two streams.

**Fix.** Both searches in bench/lane.py only try lags at which the whole received stream lies inside the sent one, and bench/measure.py refuses a lag with nothing to compare.
