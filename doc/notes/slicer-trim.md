# Slicer trim by switched input fins

The first trim switched extra fins in parallel with one input device. One fin gated at vdd was worth about 30 mV, and the series stacks needed for finer steps added more capacitance than current, which at small codes even reversed the sign of the step.

**Fix.** A threshold pair of 24 fins sits in parallel with the input pair, and a complementary resistor DAC of the codes offsets its gates.

A second failure followed: with the threshold pair's gates biased from vdd, the step fell from 2.44 to 1.11 mV as the input common mode rose from 0.47 to 0.585 V at ss_hot. The gates now take the input common mode through 40 kohm resistors, and the step moves by ±8% over 0.45 to 0.60 V.
