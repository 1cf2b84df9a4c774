# Adaptation and a CTLE between two codes

Adaptation used to end at the first window of 1024 word clocks that left the CTLE code, the tap and dlev each within one step of where the window began. Nominal ss_hot needed seven windows for that (23.65 us from reset to lock in the model), and a numpy replica of the LMS loops on the tt pulses, with the second post-cursor moved so that its zero fell half-way between CTLE codes 7 and 8, ran into the 30 us time-out on three of four seeds.

**Cause.** One CTLE code moves the main cursor by about 5 mV, two dlev steps (three at ss_cold), and the first post-cursor by up to 2.6 tap steps. When the CTLE's best setting falls between two codes, the CTLE loop keeps stepping between them, every few hundred words, and each step drags dlev and the tap two or three steps with it. A window then only passes when the CTLE happens to sit still for all of it, so the time to lock depends on luck.

**Fix.** rx_seq holds the CTLE at the first window end where the CTLE is within one step of its mark, once it has reversed direction or at least one whole window has passed. sslms stops the CTLE loop while it is held, and from the next window on only the tap and dlev are judged. Because the CTLE can no longer move, they settle around fixed values and the next window normally locks. STATUS bit 11 (ctle_held) reports the hold, and the C training code returns it with the result.

On the model the hold cut nominal ss_hot from 23.65 us to 13.41 us and the PRBS31 case at tt from 23.65 us to 13.41 us. With h2's zero moved half-way between codes 7 and 8 at tt, the CTLE stepped 8, 7, 8 in the first two windows, was held at 8, and the lane locked at 13.41 us. The model's single noise seed locked that case in 13.41 us before the change too, so the logic bench shows the settling but not the replica's time-outs.
