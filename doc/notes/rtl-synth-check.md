# Synthesis check passed an unassigned variable and showed no latch cell

The first synthesis check ran yosys's check pass after read_slang and synth. On the planted cases it reported an always_comb that holds its value only as a logic loop, and it reported nothing at all for a variable that is used but never assigned.

**Cause.** read_slang lowers an always_comb that holds its value into a multiplexer fed back on itself, not into a latch cell. It also drives a variable that is never assigned with its initial value x, so check sees a driver. Only a `wire` with no driver showed up as undriven.

**Fix.** tests/test_rtl_synth.py counts a logic loop as a latch, and runs check with -nolatches for latch cells from always @* code. It reads the design a second time with --no-proc, where our always_ff and always_comb code leaves no x in the netlist, and counts every x as an undriven variable (setundef -anyseq, then select -count). Planted cases in tests/cases/ (rtl_latch, rtl_latch_cell, rtl_two_drivers, rtl_undriven, rtl_undriven_wire, rtl_flop_no_reset) check that each kind is caught.
