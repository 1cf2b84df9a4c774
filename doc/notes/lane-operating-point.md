# The lane's operating point

With the slicer drawn as fingers, the lane's operating point failed at tt and at ss_hot ("Timestep too small; initial timepoint: trouble with node iref"), and with the reference diode as four fingers the characteriser's operating point failed at ss_cold. Each failure took about seven CPU minutes before ngspice gave up.

**Cause.** The BSIM-CMG devices start the operating point at zero bias with no conductance. The first Newton step then meets a singular matrix (ngspice names a device's internal node, such as n.xs4038_tra.nsourcexsw#t), and ngspice falls back on dynamic gmin stepping. The lane converged that way with the one-device slicer by luck, and with the fingers it did not, nor did true gmin stepping or source stepping after it. The last fallback, a transient operating point, then failed too. In one trial it "succeeded" with nbias at 38 mV, which is no operating point at all.

A second cause sat in the clocks. At t = 0 the bench drove CKN high, so the odd path's slicers were clocked with a balanced input. A regenerating latch there has no preferred side. With the shunt below in place, the ss_hot lane on the slicer with complement pins still failed, and it converged in 3.5 CPU s once both clocks started low.

**Fix.** Every deck now carries `.options rshunt=1e12`, a 1 pS shunt on every node, through bench/ngspice.header_lines. It lets source stepping finish where gmin stepping fails (the ss_hot lane deck of the planted-offset run, which had failed, converged in 30 CPU s), and moves no driven node by more than a microvolt. The lane bench and the model's agreement deck hold CKN low for the first 25 ps (lane.clock_sources), so both paths sit in reset at the operating point and the first odd clock edge still comes long before the first bit. With both, the lane's operating point converged at every corner on the finger-drawn cells, and so did the characteriser's at ss_cold with the finger-drawn diode.

A 1 nS shunt (rshunt=1e9) also let the ss_hot lane converge, but it would move a node behind 1 Mohm by 0.45 mV, which the slicer DAC's nodes can't afford, so it is not used.

**Later, in the characteriser.** In CI on commit 56ab958 the planted trim-polarity fault made the characteriser's DC deck fail at ss_cold (gmin, source and transient searches all failed), so its training_time row had no value there and the fault did not count as caught. The deck's two slicers sit in reset at -40 C, where their tails float. At DC a slicer loads the summer through its resistors alone, so the DC deck now takes the slicer's resistors and capacitors only (the offset bench's strongarm_dc, which refuses a cell whose devices have a drain or source on the summer or the code pins). With it the faulty netlist characterises at ss_cold and trains into the 100 us time-out, and the product's model at ss_cold and ff_cold gives the same training time and margin as before (10.85 us, 0.738 and 0.740 UI).
