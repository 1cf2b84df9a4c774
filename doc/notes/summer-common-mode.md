# Summer common mode moved with the tap code

Without a path for the unused DAC current, the summer's output common mode moved by 40 mV between tap codes 0 and 63, more than the 28 mV left in the 0.45 to 0.60 V window across corners.

**Fix.** Each DAC bit is steered either to the tap pair or to an always-on dump pair that splits it evenly between the loads, so the loads carry the same current at every code. A 45 ohm shared resistor sets the common mode near 0.52 V.

A related failure: a 10-fin lvt tap pair left the DAC node at 0.12 V at the slow corners and gave only 0.18 mA of tap. A 16-fin slvt pair keeps the node 0.2 V above ground.
