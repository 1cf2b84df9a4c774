# Offset bench

The offset bench (`bench/offset.py`, row offset_residual) calibrates 30 mismatched copies of the lane from the CTLE input to the slicer latches the way offset_cal does, at every corner in CI, and reports the offset left at each slicer input. Every device of the bias cell, both CTLE stages, the TRA with its offset DAC, both summers, the four StrongARM slicers and their latches gets its own delvtrand, drawn from a normal distribution of 10 mV sigma (`.param mismatch_sigma=10m` in each seed's library). A draw is seeded from the seed number and the device's hierarchical name (`xodd.xerror.nauxp`), so adding a device leaves every other draw where it was. The bench reads the cells from the netlist signoff hands it and writes a renamed copy of each cell for every instance of every seed.

## Method

The front end is solved by DC analysis with the clock low, where each slicer loads its summer only through its 40 kohm Rref resistors and the trim and dlev DAC behind them. Its devices touch the summer and the code pins only at gates, so the front-end decks load each summer with a copy of the slicer that holds its resistors and capacitors alone (strongarm_dc, built from the netlist, which refuses a device with a drain or source on those pins). The CTLE inputs sit at vcm_in from the bias cell, as rx_term holds them while cal_en is set. Each trial of the fe_offset search is one operating point a seed, and the search itself runs in Python, bit for bit as offset_cal does it: the four slicers' decisions are summed as `de + do + 4 (ee + eo)`, the trims stay at 0, and a search that ends on 0 or 63 of its offset-binary range is a calibration failure. A test runs offset_cal itself under Icarus on five sets of summer outputs and thresholds and checks that both end on the same six codes.

A slicer's threshold is measured in one short transient. The slicer and its sr_latch are driven from the summer's DC output level through 260 ohm a side, with 3.5 fF on each input for the summer drains, the other slicer and the wire. After each decision a behavioural integrator moves the differential input down (after a 1) or up (after a 0) by a step that halves every clock period, so the inputs tried close in on the threshold. The threshold is the middle of the bracket between the highest input decided 0 and the lowest decided 1, read at the pins just before each clock edge.

| Search | Start | First step | Decisions | Bracket |
|---|---|---|---|---|
| trim 0 | 0 | 16 mV | 5 | 2 mV |
| trim 0, outside +/-30 mV | 0 | 32 mV | 6 | 2 mV |
| first code of a trim search | predicted threshold | 4 mV | 4 | 1 mV |
| further codes | interpolated threshold | 2 mV | 4 | 0.5 mV |

A slicer whose threshold falls outside its search is searched again with the next search of the same kind in the table, and after the last one 16 times as wide with four more decisions. Within +/-30 mV the 16 mV search tries the same inputs as the 32 mV one after its second, so a slicer with no memory brackets the same threshold with one decision fewer. The trim search is emulated on the measured thresholds. Codes that are not measured take the threshold of the nearest measured code plus the trim step of a slicer with no mismatch (measured at codes -32 and 31 at the same corner). Whenever the emulated search ends on a code that has not been measured, that code is measured and the search is run again, so every final trim code carries a measured threshold. Two or three transients a slicer are usual.

The residual is the slicer's threshold at its final trim minus its summer's DC output at the final fe_offset code, in mV at the slicer input. Because the summer's dump pair moves the offset with the tap code after calibration at tap 0, the summers are also solved at tap codes 16, 32, 48 and 63 with the tap pair's gates in each decision state, and the two states are averaged. These further summers hang on the TRA outputs, which carry no DC current, so one operating point of each seed covers every tap code. The error slicers run at dlev 0, where calibration holds them; in the lane their threshold is the trained level.

Within one search a slicer can decide 0 at a higher input than one it decided 1 at. Its threshold then moved between the two decisions, probably through the 30 fF filter on the threshold pair's gates, which holds the kickback of past decisions. We call the difference the slicer's memory. The threshold is the middle of the two inputs, the bracket is widened by the memory, and the largest memory of each slicer over all its searches is added to its residual at every tap code, moving the residual away from zero. The bench stops only where a memory exceeds one trim step of the slicer with no mismatch (3.29 mV at ss_hot), because beyond that the trim code itself is in doubt. The largest memory of the run is printed as slicer_memory_mv.

A decision that lands very close to the threshold is fragile between runs. In two runs that differed in the search's inputs and the time step, a slicer decided 0 at -34.875 mV after a trial at -36.85 mV and 1 at -34.877 mV after a trial at -32.90 mV. The slicer's memory or the step tipped that decision, so a threshold can move by one bracket from one run to the next, and the run's residual by up to a trim step (see Results).

## Figures

| Figure | Meaning |
|---|---|
| residual_mv | worst residual over seeds, slicers and tap codes 0, 16, 32, 48 and 63, each with its slicer's memory added (the row) |
| residual_tap0_mv | worst residual at tap 0, memory added |
| slicer_memory_mv | largest disagreement of two decisions within one search, over every slicer |
| sigma_before_mv | sigma of the slicer-input offset with fe_offset and the trims at 0 |
| slicer_sigma_mv | sigma of a slicer's own threshold at trim 0 |
| fe_sigma_mv, fe_worst_mv | front-end offset at the TRA input, where the fe_offset DAC acts (its budget is +/-100 mV) |
| rail_codes, fe_rail_codes, cal_fail_seeds | codes that end on a rail, and seeds with any of them |
| trim_worst_code | largest trim code used |
| trim_range_neg_mv, trim_range_pos_mv | trim range of a slicer with no mismatch |
| slicers_beyond_trim | slicers whose own threshold at trim 0 lies outside that range |
| tap_shift_mv | largest move of a summer's offset from tap 0 to another checked tap code |
| tail_current_spread_pct | relative sigma of a summer tail current (the largest device on nbias) |
| nbias_current_spread_pct | relative sigma of a device with no mismatch on each seed's nbias, the bias cell's own share |
| cpu_s | CPU seconds of the corner's simulations |

The per-slicer table goes to `offset_seeds.csv` in the run folder, with each slicer's memory. Whether the tap DAC steps backwards at a major carry is the summer_offset bench's to show, over its own 30 seeds, so the offset bench no longer solves summers at the carry codes.

## Accuracy

A 0.25 ps step is the reference. At tt a 1 ps step everywhere moved thresholds by up to 2.5 mV and a 2 ps step by up to 4 mV, and the error sits in the first 15 ps after the clock edge (25 ps at ss_cold). A 200 GHz burst on a dummy capacitor (FINE_STEP of 0.7 ps) holds the step near 0.65 ps over the first 25 ps of every evaluation, and the rest of the period runs at up to 5 ps. A 15 ps burst left three of eight slicers off by 0.5 to 1 mV at ss_cold (two of eight by 0.5 mV at ff_cold), which is why the burst is 25 ps long.

The burst's step was chosen on eight slicers searched to 8 uV (9 decisions from their threshold at ss_hot, 12 from zero at ss_cold, the same decks for every burst). Against a burst set for 0.25 ps, the one set for 0.5 ps (0.47 ps steps, used before) moved the thresholds by at most 0.03 mV at ss_cold, 0.7 ps by 0.05 mV and 1 ps by 0.10 mV. At ss_hot none of these three moved a threshold by more than 0.001 mV, while 2 ps moved one by 0.26 mV and no burst at all by 1.6 mV. Outside the burst, 5 ps steps left 23 of 24 thresholds at ss_hot within 0.05 mV of 3 ps steps. The last, the slicer with no mismatch at trim 0, moved by one bracket, because its threshold lies within a few hundredths of a millivolt of its first input. 8 ps stopped with a time step too small at the first falling clock edge. An earlier trial had 5 ps fail the same way, so a deck that stops on its time step is run again at 3 ps, and the bench says so in its output.

Against a ladder of 17 levels 0.1 mV apart around each result (tt, eight slicers), the search landed within -0.43 to +0.34 mV of the ladder's transition. The ladder itself shows the slicer's memory: after a run of equal decisions the threshold sits a few tenths of a millivolt away for several periods, probably through the 30 fF filter on the threshold pair's gates, which holds the kickback of past decisions.

## Results

On the product (slicer, summer dump pair and reference diode drawn as fingers, the slicer's code complements from the logic), in CI on commit 56ab958:

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| residual_mv (row, at most 12) | 5.98 | 5.68 | 8.26 | 5.39 | 7.18 |
| residual_tap0_mv | 3.84 | 4.11 | 4.35 | 3.88 | 3.42 |
| slicer_sigma_mv | 15.4 | 16.7 | 15.1 | 16.2 | 14.4 |
| rail_codes, cal_fail_seeds | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| tap_shift_mv | 4.4 | 3.8 | 4.8 | 3.9 | 5.6 |
| nbias_current_spread_pct | 6.4 | 4.7 | 6.4 | 5.9 | 8.3 |
| cpu_s | 403 | 350 | 478 | 289 | 446 |

The bench with the memory added and the cuts of the Cost section, against the bench before them, on the same cells (`signoff sim signoff/rusona.toml offset --corner CORNER -j 1` on a shared machine):

| Figure | ss_hot, before | ss_hot | ss_hot, doubled wires | ss_cold, before | ss_cold |
|---|---|---|---|---|---|
| residual_mv (row, at most 12) | 5.675 | 5.678 | 5.708 | 8.256 | 6.148 |
| residual_tap0_mv | 4.113 | 3.315 | 3.477 | 4.346 | 3.802 |
| slicer_memory_mv | | 0 | 0 | | 0 |
| sigma_before_mv | 60.35 | 60.38 | 60.15 | 108.82 | 108.85 |
| rail_codes, cal_fail_seeds | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| cpu_s | 479 | 308 | 343 | 685 | 462 |

At ss_cold the row's figure fell by 2.1 mV through one slicer (seed 4036, odd error). Its summer's level lies within 0.5 mV of its threshold at trim 0, so the emulated search ended on trim 0 in one run and on -1 in the other, and its worst residual went from -8.26 to -4.33 mV. The two runs measured that threshold 0.5 mV apart, one bracket of the search, from inputs 4 uV apart. Either code is a fair outcome of offset_cal with such a slicer, and the next worst slicer (-6.15 mV) is the same in both runs. The row's figure can therefore move by up to a trim step whenever a slicer's level sits within a bracket of a threshold, whatever the bench's settings.

First run, 30 seeds at each corner, cells as committed before the summer's dump pair was split:

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| residual_mv (row, at most 12) | 36.6 | 31.5 | 37.1 | 33.0 | 34.4 |
| residual_tap0_mv | 36.6 | 31.5 | 37.1 | 33.0 | 34.4 |
| worst residual of slicers off the rails, mV | 13.0 | 8.9 | 13.4 | 9.0 | 15.5 |
| same at tap 0, mV | 3.3 | 4.3 | 3.2 | 4.0 | 3.7 |
| sigma_before_mv | 86.8 | 70.4 | 111.5 | 64.1 | 97.5 |
| slicer_sigma_mv | 40.0 | 41.0 | 36.6 | 44.1 | 40.1 |
| trim range, mV | -82.9/+79.0 | -79.1/+79.1 | -81.1/+77.1 | -86.7/+82.7 | -84.7/+80.8 |
| slicers_beyond_trim | 4 | 4 | 4 | 4 | 4 |
| rail_codes (all trims) | 7 | 8 | 7 | 10 | 6 |
| cal_fail_seeds | 7 | 7 | 7 | 9 | 6 |
| fe_sigma_mv | 27.2 | 24.4 | 30.6 | 23.1 | 28.4 |
| fe_worst_mv | 70.1 | 64.1 | 78.5 | 60.0 | 70.8 |
| tap_shift_mv | 13.1 | 9.4 | 14.9 | 10.0 | 15.9 |
| tail_current_spread_pct | 20.5 | 14.3 | 19.5 | 19.4 | 26.7 |
| nbias_current_spread_pct | 15.7 | 11.6 | 15.8 | 14.4 | 20.2 |
| tap_dac_nonmonotonic | 30 | 27 | 30 | 30 | 30 |
| cpu_s | 825 | 888 | 884 | 1074 | 851 |

The row fails at every corner. A slicer's own offset (37 to 44 mV sigma) is about half its trim range, so 6 to 10 trims end on a rail and 6 to 9 seeds of 30 fail calibration. Slicers with a modest offset of their own also reach a rail when their path's summer is left far off zero, since the fe_offset search balances the four slicers together. Off the rails the residual is at most 4.3 mV at tap 0, where offset_cal ends on the code just below the crossing and so leaves up to one trim step, but it grows to 9 to 16 mV at tap 63 as the dump pair's mismatch goes away. The fe_offset DAC is never on a rail. The bias cell alone spreads every tail current by 12 to 20 %, most of the tail's own spread, and almost every seed has a tap DAC that steps backwards at a major carry.

With the dump pair split into three 3-fin fingers a side, at tt, the tap shift fell from 13.1 to 4.8 mV and the worst residual off the rails from 13.0 to 5.4 mV. The rails, and with them the row, are unchanged (37.4 mV).

## Cost

Every BSIM-CMG device costs about 8 us a Newton iteration, and that sets the cost. The first version took 825 to 1074 CPU s a corner on the one-device slicer and 1466 s at ss_hot on the finger-drawn one, about half of it in the front end's operating points and half in about 270 threshold searches of 1.5 to 2 CPU s. Four changes brought a corner to about 400 CPU s at ss_hot:

| Change | Front end | Thresholds |
|---|---|---|
| one seed a deck, where one deck held all 30 and gmin stepping moved them all at once | 550 to 145 s for the search's trials | |
| source stepping first, the search that worked last first, Sparse | 145 to about 40 s | |
| the slicers' code inverters moved into the logic | | about a fifth less |
| 6 decisions from 32 mV at trim 0 and 4 from 4 mV at the searched code | | 1 and 2 decisions fewer |

CI then needed room for the logic's flow, and the bench was cut again. Every change below was measured at ss_hot on a machine shared with other jobs (load 14 to 16 on 8 cores), where CPU seconds run high and the same deck varies by about 10%, so time points are given where they say more.

| Change | Saving | Effect on the thresholds |
|---|---|---|
| 5 ps steps outside the burst, where there were 3 ps | 11% of the time points | within 0.05 mV on 23 of 24 slicers (Accuracy) |
| burst steps of 0.65 ps, where there were 0.47 ps | a further 14% of the time points | within 0.05 mV of a 0.25 ps burst (Accuracy) |
| a 10 ps window after the last decision, and the run stopped after it | 2% of the time points | none |
| trim 0 searched from 16 mV with 5 decisions, with 32 mV and 6 outside +/-30 mV | about 7% of the trim-0 transients | 1 of 121 thresholds moved by one bracket |
| no summers at the tap DAC's carry codes | the final operating points from 72 to 29 CPU s | tap_dac_nonmonotonic dropped |

Together they took the corner at ss_hot from 479 to 308 and 332 CPU s in two runs on that machine, and ss_cold from 685 to 462 CPU s (its final operating points from 218 to 87 s), where CI's faster machine had measured 350 and 478 s before. That is still well above the plan's three CPU minutes a corner. In the 308 s at ss_hot the trim-0 transients take 136 s, the first trim code's 77 s, further codes 24 s and the operating points 71 s.

Several cuts did not pay:

- Several slicers or seeds in one deck. An ngspice start with the models and one seed's library takes 0.02 CPU s, and one slicer alone ran the same 1047 time points as four in a deck, so the cost is per slicer and per time point.
- The first trim code searched with 3 decisions from 2 mV, which tries the same inputs as the 4-decision search from 4 mV for a slicer with no memory. Eight slicers still needed the longer search after it, so it saved only about 6% of that round, while 18 slicers' results changed (7 with the four decisions kept) and the residual at ss_hot went from 5.68 to 6.67 mV. That code keeps its four decisions.
- A raised-cosine window with no breakpoints. It saved 10% of the time points at 3 ps steps, but its integral came out 21% long at 6 ps steps.
- Nodesets on the final operating point from the search trial at the same fe_offset code. Newton still failed from them, and source stepping took 73 iterations, against 72 without them.
- 8 ps steps outside the burst, which stopped at the first falling clock edge.

The figures of every corner are in the datasheet, from CI.

## Failures met on the way

With every wire load doubled (WIRE_SCALE=2, `make wire_margins`'s runs), the bench stopped at ss_hot on its own consistency check, because one slicer decided 0 at 6.871 mV and 1 at 6.252 mV within one search, 0.62 mV apart against the 0.5 mV it then allowed. At tt and ss_cold the bench ran (5.95 and 7.24 mV). The bench now adds such a disagreement to the residual and stops only past one trim step (the note Slicer memory stopped the offset bench).

While the last integrator window was being shortened, each window's flat part grew by its 2 ps ramp, so every move came out 4% longer than its step. The trial inputs then sat on a different grid, 115 of 120 thresholds moved by up to 2 mV, and the residual at ss_hot went from 5.68 to 6.43 mV. A test now integrates every window against its step.

Reading the slicer's outputs in its evaluation phase, behind the latch's input capacitance, cut the threshold searches by a third, but it moved thresholds by 1.8 mV sigma (worst 5.9 mV) at ss_hot against the decks with the latch. With the same decks, a latch with no mismatch in place of the mismatched one moved them by about 2 mV sigma, so the latch's own mismatch reaches the threshold through the kick of its input inverters on the slicer's outputs. The latch stays in.

KLU failed source stepping on half the seeds at tt and ran the transient fallback for about 50 s each, and at the cold corners source stepping failed on most seeds under Sparse too, where gmin stepping took a few tenths of a second. At ff_cold one seed found no operating point by any search while the reset slicers were in the deck, their tails floating at -40 C; with the slicers' resistors alone it converges.

A DC sweep over the fe_offset codes fell back to gmin stepping at every code, about 350 iterations a point, because Newton does not converge from the last code's solution once a code flips the DAC's logic; a 64-code sweep cost 70 CPU s a seed. A transient that ramps a code at a 0.1 ns step fails the same way (time step too small at the DAC's pmos mirror gate). Sparse took 310 s to reorder the 30-seed matrix of one operating point, against 0.1 s under KLU, and a deck holding all the extra summers was still running after 15 CPU minutes under KLU. The bench therefore solves one operating point per search trial under KLU, with Sparse one seed a deck as the fallback, and puts the tap codes on extra summers, one seed a deck.

All 123 slicers in one transient cost three times as much each as groups of four, because the deck's step is the least that any slicer needs and the slicers regenerate at different instants. The bench runs four slicers a deck.

A line through the coarse trim-0 threshold and a measured neighbour once sloped the wrong way and sent a trim search to code -32 with a prediction 100 mV off. Coarse thresholds now only start a search.
