# Code complements from the logic

The slicer's trim and dlev DAC drives each threshold gate from a bit and the other gate from its complement, through equal resistors. The complements came from 24 one-fin inverters inside every strongarm, 96 static devices in the lane.

**What went wrong.** The offset bench measures every slicer threshold by a short transient, and ngspice evaluates a static inverter as often as any other device. In a deck of four slicers with their latches, taking the inverters out cut the CPU time from 6.2 to 3.0 s, so half of the bench's threshold time went into devices that never switch. The same inverters sat in every lane and every characteriser deck.

**Fix.** rx_logic drives dlev_b and trim_de_b to trim_eo_b, the inverses of its code registers, and the strongarm takes them as pins (trim0b..trim5b, dlev0b..dlev5b). The data slicers in rx_path tie their dlev to vss and its complement to vdd. The true bits already came from the logic's registers, and every bench drives both, like the bits, from the rails. The strongarm went from 51 to 27 devices. At ss_hot the slicer bench gives a trim step of 3.031 mV, -97.1 to +93.8 mV of trim and 159.1 mV of dlev, against 3.010 mV, -96.3 to +93.3 mV and 158.4 mV with the inverters, whose drop into the DAC resistors had taken a little off each step. The logic bench checks on every step of every case that each complement is the inverse of its code.
