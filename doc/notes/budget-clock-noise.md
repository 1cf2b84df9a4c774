# The clock buffer has no operating point at its crossing

The budget bench first ran `.noise` on the whole clk_buf with both inputs at the level where CK crosses mid-rail. There is no usable point of that kind. A DC sweep of the input pair at ss_hot moves CK from rail to rail within one 8 mV step of input, where the cross-coupled pair between the second stages feeds back, so the whole chain's gain there is far beyond anything an edge sees and the operating point is not one the solver can hold at mid-rail. With the lane's slicers and flops on CK, the sweeps of the fix below also took 55 CPU seconds, against 2.5 without them.

**Fix.** The bench finds the path from ckp to ck in the cell as the netlist gives it and, for each node on it, writes a renamed copy of the cell in which every transistor driving that node has its gate on a new port. A sweep of that port puts the node at mid-rail, `.noise` gives the node's output noise there, and a transient of the real cell with the lane's loads gives the node's slew at its crossing. The stages' jitters add in root-sum-square. CK's loads stand as their capacitance at mid-rail (6.3 fF at ss_hot) in the held runs, which now take a few CPU seconds.
