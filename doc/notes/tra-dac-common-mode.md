# Offset DAC moved the common mode near code 0

With bit 5 wired against the lower bits, code -1 turned on all 63 units against each other. With the source-to-sink ratio needed for range, the TRA input common mode then moved 11.8 mV at ss_hot, over the project's 10 mV row.

**Fix.** Each weight from 1 to 16 now steers either way, and setting fe5 adds one more unit, so no unit ever opposes another (-32 + m is sent as -((31 - m) + 1)). The worst shift is 5.1 mV at ss_cold.
