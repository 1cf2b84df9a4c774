# CTLE compressed at ss_hot

With vcm_in at 0.47 V (0.49 V at ss_hot), 300 mVppd at the input compressed stage 1 by 1.0 dB at ss_hot.

**Cause.** The stage-1 pair ran out of drain-source voltage on the high side of the swing.

**Fix.** The vcm_in replica runs denser (12 uA per fin into a 3-fin tail replica), which sets vcm_in near 0.44 V. Compression at 300 mVppd is now 0.82 dB at ss_hot, which is thin and stays on the datasheet.
