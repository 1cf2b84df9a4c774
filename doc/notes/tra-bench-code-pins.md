# Offset code not applied in the tra bench

The AC and transient decks of the tra bench wrote the code pins as "0.7", which ngspice reads as a node name, so the pins floated and the planted offset went uncorrected.

**Fix.** The bench ties code pins to vdd or 0 and checks that the AC operating point agrees with the DC search within 0.5 mV. A unit test covers the pin writer.
