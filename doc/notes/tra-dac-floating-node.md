# Operating point failed at the cold corners

At ss_cold and ff_cold, codes 30 and 31, the tra_offset bench's operating point went to NaN.

**Cause.** NOR-gate steering logic left the middle node of its stacked PMOS floating when both inputs were high.

**Fix.** The steering uses transmission-gate muxes with a clamp device, so no internal node of the DAC logic floats.
