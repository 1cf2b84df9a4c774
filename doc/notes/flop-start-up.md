# Flops started at their trip point

In the demux bench a flop's latch could come out of the operating point balanced at its trip point, and the first words then depended on how the simulator resolved it.

**Cause.** A static latch has a metastable operating point, and the DC solution can land on it.

**Fix.** The demux_timing bench starts every flop from a fixed state (.ic on the master and slave nodes), and words sampled before 1.25 ns, which still hold the chain's pre-data zeros, are not compared. The lane needs no .ic because its comparison starts far later, after the channel's flight and 20 UI of settling.
