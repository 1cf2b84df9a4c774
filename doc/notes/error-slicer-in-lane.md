# Error slicers in the lane sit above their isolated threshold

The error slicer shares the summer's outputs with the data slicer, behind the summer's 260 ohm loads. There it switches above the threshold that the characteriser's search finds on one slicer driven from 50 ohm, by a share of its level (about 15% at tt). The characteriser now measures the error slicer in place, the model's error slicers take that figure, and the lane judges its error samples against it.

## What the runs showed

On the 1.5 ps lane (commit 310b99e) error_slot missed at ss_cold by one sample. An error sample of a 1 read 0 while the summer was 10.2 mV above the error slicer's threshold as the characteriser then gave it, just outside the bench's 10 mV guard band. Over the whole run the error slicers never decided 1 at tt and ss_cold, although many 1s reached 2 to 10 mV above that threshold. It showed only then because training puts dlev on the data level, so nearly every 1 falls inside the guard band, and the samples judged were almost all 0s, which read 0 whatever the threshold.

bench/error_threshold.py (`make error_threshold`) rebuilds a lane run's two paths at its trained codes and finds the summer output level at which each error latch flips. On those lane runs it put the error slicers 10.6 (tt), 12.6 (ss_cold), 5.4 (ss_hot) and 5.7 mV (ff_hot) above the isolated threshold. It costs 124 to 170 CPU s a corner and stopped at ff_cold.

## Cause

The shift is not a fixed offset but grows with the level at which dlev puts the threshold. Staircases at tt with the trims at 0 found the error slicer in place 6.9, 12.9 and 20.8 mV (each within 1 mV) above the isolated threshold at dlev 20, 34 and 48. At dlev 34 a trim of -4 moved it by 13.5 mV, against 12.0 mV in the isolated search, so the trim DAC grows alike. In place the error slicer behaves as if the summer output lost part of its level while the slicers resolve, and the slicers' kickback into the summer's loads is the likely cause. The isolated search alone, with a 260 ohm source in place of 50 ohm, already gives dlev and trim steps about 7% larger at tt.

## Fix

The characteriser has a step "error slicer in place". It builds both lane paths (rx_path, so each summer carries its data and error slicer and their latches) on the clock buffer's outputs and the bias cell, loads the latches and clocks with the demultiplexer's pin capacitances, and drives each summer input from 50 ohm at the tra output's common mode. The even error slicer sits at dlev 12 and the odd one at dlev 36, trims and tap at 0. After two periods of alternate levels, each path runs a binary search of six decisions over a 40 mV window at the summer output, from 6 mV below to 34 mV above its isolated threshold. A behavioural source steps the summer input down after the error latch decides 1 and up after 0, by half as much each time. The threshold is read from the summer output at the clock edges, between the highest level decided 0 and the lowest decided 1, to about 0.6 mV. The two thresholds give the error slicer's own line, written to the model's parameters as:

| Parameter | Meaning |
|---|---|
| error_offset | in-place threshold at trim 0 and dlev 0, V at the summer output |
| error_dlev_step | in-place dlev step, V a code |
| error_trim_step | trim_step scaled by error_dlev_step / dlev_step, V a code |

The search sets no trim, so the trim step is scaled with the dlev step, as the tt staircase above supports. The model's error slicers (rx_slicer's OFFSET, TRIM_STEP and DLEV_STEP parameters) read these, and the data slicers keep slicer_offset and trim_step. The lane bench judges its error samples against the same line at the trained codes, with the guard band still 10 mV, and prints e_threshold_shift_mv, the in-place threshold less the isolated one, for the path of larger shift.

The run takes the lane's time step (1.5 ps), because the lane's own error slicers decide at that step. At ff_cold the threshold at dlev 36 came out 106.7, 106.3 and 101.1 mV at 0.5, 1 and 1.5 ps, so at 1.5 ps the lane and the model share an error of about 5 mV there. At tt 1 and 1.5 ps agree within 0.1 mV. Two periods of alternate levels leave the threshold about 0.4 mV below what six give (tt, 1 ps, dlev 20 and 48), and the staircases after twelve periods agree with the search within their 1 mV.

## Figures

Model bench, `signoff sim signoff/rusona.toml model --corner CORNER -j 1`, at the codes each corner trained. The thresholds are those of the even error slicer at the summer output (both paths trained the same trim).

| Corner | dlev, trim_ee | Isolated (mV) | In place (mV) | Shift (mV) | error_dlev_step / dlev_step (mV) | Step CPU (s) |
|---|---|---|---|---|---|---|
| tt | 28, -4 | 58.50 | 67.23 | +8.73 | 2.929 / 2.524 | 14.5 |
| ss_cold | 45, -5 | 104.44 | 117.22 | +12.78 | 3.060 / 2.679 | 16.4 |
| ss_hot | 25, -3 | 57.32 | 60.98 | +3.66 | 2.899 / 2.660 | 15.9 |
| ff_hot | 15, -2 | 31.36 | 35.10 | +3.73 | 2.879 / 2.433 | 16.1 |
| ff_cold | 32, -4 | 63.30 | 76.62 | +13.32 | 2.813 / 2.330 | 20.2 |

| Corner | Training time (us) | Margin (UI) |
|---|---|---|
| tt | 10.848 | 0.7277 |
| ss_cold | 13.408 | 0.7452 |
| ss_hot | 13.408 | 0.7101 |
| ff_hot | 10.848 | 0.6664 |
| ff_cold | 10.848 | 0.7450 |

With the isolated threshold, tt trained dlev 34 in 13.408 us with a margin of 0.7336 UI. The new step adds 14.5 to 20.2 CPU s to a characteriser run of about 55 CPU s, and it runs 12 times in CI.

Lane bench, `signoff sim signoff/rusona.toml lane --corner CORNER -j 1`, at 1.5 ps. Every row of the lane was met at every corner. The switch columns bound where the lane's own error slicers switched, from every error sample of the run (guard band included, 25 a path): the highest summer level that read 0 and the lowest that read 1, both against the in-place threshold. They were read from the saved waveforms, outside the bench.

| Corner | Errors / bits | e_checked | e_mismatches | e_threshold_shift_mv | Eye (mV, UI) | Even switch (mV) | Odd switch (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 184 | 23 | 0 | 8.73 | 142.04, 0.9281 | -0.46 / -0.45 | -0.75 / -0.53 | 666.5 |
| ss_cold | 0 / 184 | 35 | 0 | 12.78 | 229.36, 0.8780 | -0.93 / no 1 | -2.45 / -0.27 | 794.2 |
| ss_hot | 0 / 184 | 22 | 0 | 3.66 | 128.09, 0.9223 | -0.38 / +2.24 | -0.47 / -0.95 | 631.3 |
| ff_hot | 0 / 184 | 21 | 0 | 3.73 | 78.83, 0.9326 | -0.22 / +1.14 | -0.28 / +1.04 | 600.6 |
| ff_cold | 0 / 184 | 22 | 0 | 13.32 | 154.60, 0.9186 | -0.36 / +2.46 | -1.56 / -0.13 | 557.2 |

So the lane's error slicers switch within about 1 mV of the model's in-place threshold, where they sat 4 to 13 mV above the isolated one. At ss_hot the odd slicer read a 1 at -0.95 mV and a 0 at -0.47 mV, so its switch is blurred by about half a millivolt. Most samples of 1s still fall inside the 10 mV guard band, since training puts dlev on them, and e_checked (21 at ff_hot) stays close to its limit of 20.

Since every disagreement lay within 1.0 mV of the in-place line, the band is now 3 mV, and the lane runs 174 UI (17 compared words) instead of 222. The same waveforms cut to 174 UI judge 22 (ff_hot) to 33 (ss_cold) samples with no mismatch, and the CI run on commit adffe6c, whose data slicers also take the in-place line, gave the same counts with 0 mismatches at every corner. Only 0 to 4 of the judged samples lie above the threshold (0 at ss_cold), which the lane prints as e_checked_above, so the check tests the threshold from above only weakly.

bench/error_threshold.py, whose staircases wait twelve periods and hold the trained trims and tap, agrees on the new ss_cold lane run: 117.01 mV on both paths against the model's 117.22 mV (118 CPU s). At ff_cold it still stops at 1.5 ps with "timestep too small" at iref at 28.75 ps. With its step set to 1 ps it ran (158 CPU s) and found 79.2 mV on the odd path, against 80.2 mV from the characteriser's search at 1 ps and the model's 76.6 mV at 1.5 ps.
