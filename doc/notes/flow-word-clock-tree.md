# Word clock got no tree behind the output port buffer

In the first whole run of the stock flow on rx_logic, CTS built a tree for clk_div (86 sinks) and none for the word clock. The 740 flops on the word clock hung on the buffers that repair_design had put on the gate's net during placement. The propagated word clock then came late enough that repair_timing after CTS saw a 1101 ps miss at prdata[9] and 157 failing endpoints, which no gate sizing could mend. We stopped that run after about 340 CPU s in CTS.

**Cause.** The clock gate's output also drives the word_clk port. The flow's buffer_ports step, run before global placement, put an output buffer (BUFx2) on that net, and CTS takes any net that already drives a buffer as a built tree. It skipped the word clock with CTS-0105 ("Net ... already has clock buffer output1018. Skipping...").

**Fix.** flow/config.mk sets BUFFER_PORTS_ARGS to -inputs, so outputs stay unbuffered and the gate's net reaches CTS bare. The word clock then got its own tree of depth 2 to 3 over 779 sinks, and the worst miss after CTS fell to 188 ps on the PRBS checker's error count, a path of the design and not of the clock.
