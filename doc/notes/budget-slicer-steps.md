# Slicer step responses below the solver's tolerance

The budget bench weighs the slicer's noise by how much an input step at each offset from the clock edge moves the decision. With 0.5 mV steps at the corner's reltol of 1e-3, one offset in the middle of the window read 10% low and another 10% high, whatever the time step: the steps sit below the tolerance on nodes near half a volt. A tighter reltol then stopped the operating point of the 31 slicer copies. At 1e-6 and 1e-5 it failed at ss_cold with or without a nodeset on the copies' latches, and at 1e-4 it still failed at ss_cold with the input common mode of the trained lane. Gmin and source stepping both gave up on the precharged slicers, whose tail node is held only by leakage while the clock is low.

**Fix.** The steps are 2 mV and the transient runs at a reltol of 1e-4. The run starts with the clock high, where the operating point converges, and precharges for as long as the lane's clock is low before the edge under test, so every decision follows a reset as in the lane. Each slicer output carries the latch's input capacitance (0.24 fF) instead of a latch. The weight is now smooth at both slow corners, and the bench fails when a later step moves the decision the wrong way by more than a tenth of the window's peak, or when twice the input does not give twice the output within 10%.
