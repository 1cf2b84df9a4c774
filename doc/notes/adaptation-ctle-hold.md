# Adaptation and a CTLE between two codes

Adaptation used to end at the first window of 1024 word clocks that left the CTLE code, the tap and dlev each within one step of where the window began. Nominal ss_hot needed seven windows for that (23.65 us from reset to lock in the model), and a numpy replica of the LMS loops on the tt pulses, with the second post-cursor moved so that its zero fell half-way between CTLE codes 7 and 8, ran into the 30 us time-out on three of four seeds.

**Cause.** One CTLE code moves the main cursor by about 5 mV, two dlev steps (three at ss_cold), and the first post-cursor by up to 2.6 tap steps. When the CTLE's best setting falls between two codes, the CTLE loop keeps stepping between them, every few hundred words, and each step drags dlev and the tap two or three steps with it. A window then only passes when the CTLE happens to sit still for all of it, so the time to lock depends on luck.

**Fix.** rx_seq holds the CTLE at the first window end where the CTLE is within one step of its mark, once it has reversed direction or at least one whole window has passed. sslms stops the CTLE loop while it is held, and from the next window on only the tap and dlev are judged. Because the CTLE can no longer move, they settle around fixed values and the next window normally locks. STATUS bit 11 (ctle_held) reports the hold, and the C training code returns it with the result.

The logic bench now trains on the model parameters of every corner, once as characterised and once with a copy of the channel's pulse added two UI late, scaled so that h2 at the summer comes out equal and opposite at two neighbouring CTLE codes. Lock times from reset, before and after the hold:

| Case | Before | After |
|---|---|---|
| model_ss_hot | 23.65 us | 13.41 us |
| prbs31 (tt) | 23.65 us | 13.41 us |
| h2_between_tt (h2 moved by -0.97 mV, zero between codes 7 and 8) | 13.41 us | 13.41 us |
| h2_between_ss_cold (h2 moved by -2.18 mV, zero between codes 5 and 6) | adapt_timeout | 13.41 us |
| fe_offset_minus_ss_cold (-93 mV at the tra input) | 18.53 us | 15.97 us |

Every other case locked in 10.85 to 15.97 us either way. Note that at tt the CTLE stepped 8, 7, 8 in the first two windows with the old rule too, and the model's single noise seed happened to give a still window at 13.41 us, so the tt case alone doesn't show the replica's time-outs, while ss_cold does.
