# Characteriser over its CPU budget

The first characteriser took about 100 CPU seconds at ss_hot against a budget of about 60.

**Cause.** Every operating point took 0.6 to 0.8 s, because the slicers' latches held between two precharged inputs and drove ngspice into gmin stepping, and each `ac` command and every CTLE code ran its own. The threshold search ran four slicers with their latches and a clock buffer for three rounds, 12 CPU seconds a round.

**Fix.** The small-signal and DC decks load the summers with slicers only (their latches do not load the summer), run one sweep for the coupling corner, the fits and the pin loads, take the 16 codes in one deck, and step the offset DAC and the tap with nested DC sweeps. The threshold search reads three slicers in their evaluation phase, loaded by a latch's input capacitance and clocked straight from the bench source, and solves offset, trim and dlev step from trim 31, trim -32 and dlev 63. The clock buffer delay is measured in the timing run instead. A whole run at ss_hot now takes 36 to 56 CPU seconds, depending on how busy the machine is.
