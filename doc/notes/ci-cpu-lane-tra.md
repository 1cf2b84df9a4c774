# CI over its CPU budget on the slower machines

Three of the last four CI runs took 153 to 163 CPU minutes on machines that run our simulations about 40% slower than the fastest one, against the 150 that a 2-core machine allows, and the logic's flow was not in CI yet. A baseline run of the same commit on a fully loaded machine went further wrong: every lane corner hit the bench's 30-minute limit at 40% of its transient.

**Cause.** Two benches simulated more than their rows use.

- The lane ran 246 UI, although its rows need 127 compared bits. It had been lengthened from 182 UI only for error_slot_checked (20 error samples judged). Training puts dlev on the 1s, so the summer voltage of nearly every 1 lies inside the 10 mV guard band and only the samples of 0s are judged. At every corner we have run, the first compared word starts at sent bit 22, and that stretch of PRBS7 puts few 0s under d3 and d7: 20 in 26 words, the same 20 as in 23 words. The last three words hold only 1s there, which count only when ISI moves them out of the guard band, and at tt and ss_hot it moves none of them by more than 9 mV.
- The tra bench ran three PRBS transients at each slow corner, about 65 CPU seconds each, but only the stage as built feeds a row (tra_jitter). The transients of the offset-cancelled chain and of the pair with R1 alone are references that no row reads. The fault rerun repeated all three at both slow corners.

**Fix.** The lane runs 222 UI (23 words, 184 bits compared), and the error samples of the words ahead of the compared window are judged as well. Those words hold the bits sent from the bits' arrival at the pads to the start of the compared window, so their bits are known, and each sample is judged against the summer voltage at its own bit's slicer edge, as inside the window. The slicer edges before the compared window are counted back from the matched ones, and the bench refuses clocks that do not alternate between the paths. The tra bench runs only the stage's own PRBS transient at the slow corners, and TRA_TRANSIENTS=1 brings back the other two at any corner (the crossed-corner table needs it).

Runs on this machine, one corner at a time beside other work (CPU is user plus system of `signoff sim`, simulators included):

| Bench and corner | Before | After | Figures after |
|---|---|---|---|
| lane, tt | about 1,120 CPU s (246 UI, transient scaled by stop time from the 222 UI run) | 1,017 CPU s, of which 942 in the transient | 0 errors in 184 bits, e_checked 23 (3 ahead of the window), eyes and agreement unchanged |
| lane, ss_hot | not run (the baseline timed out) | 1,025 CPU s, 936 in the transient | 0 errors in 184 bits, e_checked 21 (1 ahead), eye 118.5 mV and 0.926 UI |
| lane, ss_cold | not run (the baseline timed out) | 1,113 CPU s, 1,026 in the transient | 0 errors in 184 bits, e_checked 27 (4 ahead), eye 210.4 mV and 0.891 UI |
| tra, ss_hot | 212 CPU s | 82.6 CPU s | tra_jitter 0.0045 UI, gain with offset 9.622 dB, bandwidth ratio 1.467, all as before |
| tra, ss_hot, tra_l1_unit fault | not run, about 220 CPU s with the two reference transients | 89.5 CPU s | tra_jitter 0.85 UI, so the fault is caught |

Cutting the tt lane's waveforms to shorter runs gives exactly what a shorter run gives (checked at 206 UI against a real run): e_checked 22 at 214 UI, 21 at 206 UI and 21 at 198 UI, so 222 UI is the shortest length that keeps tt at 23. At ss_hot the 0s under the error samples are the same, and 222 UI judges 21 there, where the 246 UI bench without the words ahead had its 20 0s and any 1 outside the guard band.

The margin on error_slot_checked stays thin at every length from 222 to 246 UI. A longer lane buys nothing until the 27th word, because the 0s under d3 and d7 are set by the PRBS phase at the word boundary.

## The lane's time step

The lane's largest time step was 1 ps, because a 2 ps step had stopped at ff_cold. Over the first 2 ns of the ff_cold lane deck (the circuits and codes of commit 27c37b0, one ngspice thread, the machine otherwise busy) a 1.5 ps step took 75.9 CPU s against 103.9 s at 1 ps, and 2 ps stopped after 29 ps with "timestep too small" at node iref. Between the 1 and 1.5 ps runs the summer outputs differ by 0.48 mV rms, and the larger differences sit on the clock and logic edges, where the two runs' time points fall in different places. The lane now runs at 1.5 ps, and the lanes at every corner and the doubled-wire lanes on that step are in the datasheet.

The stop has nothing to do with iref. It falls on the odd slicers' first decision after the clock start, and ngspice names iref only because it is the first node of the matrix that fails the convergence test (see the note "Lane step past 1.5 ps stops at the odd slicers' first decision"). At tt a 2 ps step took 566.7 CPU s of transient against 681.0 s at 1.5 ps, with the same errors and e_checked and eyes within 0.2 mV and 0.003 UI, but at ff_cold 1.75 and 2 ps still stop at 29 ps, so the step stays at 1.5 ps until the slicer's internal nodes carry a drawn slicer's capacitance.
