# Data slicers in the lane sit below the model's threshold

Each summer drives a data slicer and an error slicer, and each slicer loads the other. The characteriser measures the error slicer where it sits, but the model's data slicers still take the threshold of a slicer searched alone (slicer_offset + trim_step × trim). On the transistor lane at the trained codes, the data slicers switch 2.4 to 5.1 mV below that figure at every corner.

## Method

bench/error_threshold.py rebuilds both paths of a lane run (rx_path on the clock buffer and the bias cell, each latch loaded with a demultiplexer flop) at the run's trained codes, so every error slicer sits at the trained dlev and trim and every data slicer at its own trim. Each summer input is driven from 50 ohm at the TRA output's common mode. After twelve periods of alternate levels, a path's staircase holds eight levels for its error slicer and then eight for its data slicer, and each latch is read only on its own levels. The data levels span -0.1 to 0.1 V at the summer input in the first round, because the data slicers sit 8 to 24 mV below zero at the trained trims. Three rounds narrow each bracket, and the threshold is the middle of the summer outputs read at the last 0 and the first 1. That resolves the data slicer to about 0.5 mV and the error slicer to about 1 mV.

| Figure | Meaning |
|---|---|
| data_threshold_even_mv, data_threshold_odd_mv | data slicer threshold in place, mV at the summer output |
| data_threshold_PATH_model_mv | slicer_offset + trim_step × trim_de (trim_do on the odd path) |
| data_threshold_PATH_shift_mv | in place less the model |
| data_threshold_shift_mv | the path shift of larger size, sign kept |
| data_threshold_PATH_resolution_mv | width of the last bracket |

The error slicer's figures are printed as before. `--step` sets the time step (1.5 ps, the lane's, unless given). The data levels raise the cost at 1.5 ps from 118 to 170 CPU s a corner (the error slicers alone, in earlier runs) to 138 to 158 CPU s, and at ff_cold at 1 ps from 158 to 250 CPU s.

## Results

The runs took the lane runs of the current product at each corner (those in the Figures section of the note "Error slicers in the lane sit above their isolated threshold") with `taskset -c 0,1 python3 -m bench.error_threshold RUN --out FOLDER`, two at a time. Both paths trained the same trims, and their figures came out identical to 0.01 mV, so one row covers both. The error slicer column checks the run, with the error slicer as the tool finds it against the model's in-place threshold at the same codes.

| Corner | Step (ps) | trim_de, dlev | Model (mV) | In place (mV) | Shift (mV) | Error slicer, tool / model (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1.5 | -5, 28 | -15.17 | -18.65 | -3.48 | 67.11 / 67.23 | 149 |
| ss_hot | 1.5 | -4, 25 | -12.35 | -14.70 | -2.35 | 61.37 / 60.98 | 139 |
| ss_cold | 1.5 | -6, 45 | -19.32 | -23.20 | -3.88 | 117.01 / 117.22 | 142 |
| ff_hot | 1.5 | -3, 15 | -8.01 | -10.82 | -2.82 | 34.57 / 35.10 | 158 |
| ff_cold | 1 | -5, 32 | -13.99 | -19.07 | -5.07 | 79.20 / 76.62 | 250 |

At the four corners run at 1.5 ps the error slicers agree with the model within 0.52 mV. At ff_cold the tool still stops at 1.5 ps (timestep too small at iref, 28.75 ps into the first round), so that corner ran at 1 ps. There it finds the error slicer 2.6 mV above the model, whose in-place line was searched at 1.5 ps, and the same 1 ps figure (79.2 mV) as the earlier check.

The data figure hardly depends on the step. At tt a 1 ps run gave -18.89 mV (163 CPU s), and at ff_cold a 0.5 ps run gave -19.34 mV (317 CPU s), against -19.07 mV at 1 ps.

To see how much of the shift comes from the error slicer's level, we ran tt once more with dlev set to 0 in a copy of the codes, where calibration holds the error slicer, and with the error window moved down to the data window (a script outside the tool, 151 CPU s). The data slicer then switched at -17.72 mV. So at tt about -2.5 mV of the shift is there at dlev 0 and about -0.9 mV comes with the error slicer at dlev 28.

## Cause

The data slicer in place follows the error slicer's in-place line at dlev 0. Taking error_offset + error_trim_step × trim_de gives -18.26, -14.96, -24.16 and -11.49 mV at tt, ss_hot, ss_cold and ff_hot, within 1 mV of the measured figures (-0.39 to +0.96 mV). At ff_cold the line gives -16.70 mV, 2.4 mV above the 1 ps figure, which is about the step error the error slicer shows there. So the two slicers of a path behave alike: in place the trim DAC is 9 to 21% steeper and the offset moves by -2.1 to +0.1 mV, as the kickback into the summer's loads would explain. With trims of -3 to -6 the steeper DAC gives most of the shift.

## What it means

The transistor lane already switches at these thresholds, and it made no bit error at any corner. The error is in the model, which places every data slicer 2.4 to 5.1 mV above where the transistors put it. The eye rows are read at the summer output and do not move. What moves is where the slicer cuts the eye. The threshold sits that much closer to the 0s, which costs 3 to 7% of half the eye height (78.8 mVppd at ff_hot, 229.4 at ss_cold).

The specification's residual offset after trim is at most 12 mV, and the offset bench measured 5.4 to 8.3 mV in CI. That bench searches every slicer alone from 260 ohm, so none of this shift is in its figure. On the chip, offset_cal trims each slicer in place with cal_en set and the error slicer at dlev 0. The part of the shift present at dlev 0 is therefore calibrated out. Only the move with the trained dlev stays after calibration, about 0.9 mV at tt, which leaves the worst residual well below 12 mV. The lane bench is different, because its trims come from training on the model, so the whole shift stays. Added to the worst residual of the same corner, that would give 12.1 mV at ss_cold (8.26 + 3.88) and 12.3 mV at ff_cold (7.18 + 5.07).

The model's data slicers could take the in-place line at dlev 0 (error_offset and error_trim_step), which matched within 1 mV at four corners.

## Model change

The model's data slicers now take the in-place offset and trim step (error_offset and error_trim_step, at dlev 0). At the five corners' committed parameters training still locks in 10.85 to 13.41 us with the same margins, and the trained data trims move one code toward zero (-5 to -4 at tt, -6 to -5 at ss_cold), because the in-place trim DAC is steeper. A first try failed one logic case, fe_offset_minus_ss_cold, whose front-end search ended on code 19 and left -5.08 mV at the tra input against the one step (4.63 mV) the case allows. The search was right: it nulls the summer output against the data slicer's threshold, which now sits 2.13 mV below zero at ss_cold, and it ends on the code below the crossing. The case's check had counted the front end's offset alone. It now adds the summer's offset less the data slicers' threshold at trim 0, divided by the gain from the tra input to the summer output (3.85 at ss_cold), and the case leaves -4.52 mV.

## Not run

- The dlev 0 run was made at tt only, so the split of the shift between calibration and mission is known at tt alone.
- Every slicer was nominal, with no mismatch seeds, and only at its trained trim. No trim was swept to measure the in-place trim step of the data slicer directly.
- ff_cold did not run at 1.5 ps, the lane's step, and its row mixes the in-place shift with the model's step error there.
- The staircase rises, so the first 1 of a data slicer always follows one of its own 0s, and the first data level follows the error staircase's highest level, where both latches read 1. No threshold after a 1 was measured separately.
- No lane or model run was repeated with a corrected data threshold.
