# L1 sized from a stand-in load

L1 was first sized from a 72-fin stand-in summer (7.7 fF a side, 0.7 nH). The real summer's 80-fin pair with its wires measures 8.9 fF a side by AC admittance, so L1 = R1²C/4 is 0.8 nH and L2 1.6 nH.

**Fix.** The tra bench always loads the stage with the two real summers, and the sizes follow from that measured C.
