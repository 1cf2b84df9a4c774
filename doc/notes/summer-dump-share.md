# Summer offset against the tap code

The tap DAC in the summer steers each bit either to the tap pair or to the dump pair, an always-on pair that splits the unused current evenly between the two loads so the output common mode stays put. Calibration runs with the tap at code 0, where the whole DAC current (about 0.32 mA) flows through the dump pair. Any mismatch in that pair shows up as an output offset that is proportional to its current, so it is largest at code 0 and gone at code 63. The offset that calibration trims out at code 0 therefore moves as the tap trains away from it.

The `summer_offset` bench (`make review_r13` runs it at ss_hot) measures this with operating points. It loads the summer as the lane does. The inputs sit at the summer's own output common mode at code 0, because the tra that drives it sits within 20 mV of that. Each output carries two slicers' input networks, the four 40k Rref resistors of each slicer to its gn and gp nodes, and the 162k to each rail that the slicer's trim and dlev resistors come to at trim 0 and dlev 0. The offset at a code is the mean of the two decision states (tapp high and tapp low), and the tap is half their difference.

## What the planted runs showed

With delvtrand = +10 mV on one device of the summer as it was, the offset moved between code 0 and code 63 as follows. The figures are in mV at the summer output.

| planted on | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| dump device (16 fins) | 2.78 | 2.13 | 3.14 | 2.19 | 3.43 |
| tap device | -0.13 | -0.32 | -0.27 | -0.08 | -0.09 |
| DAC MSB (32 fins) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

A DAC bit changes the tap size but never the offset, because its current is averaged over both decision states and split evenly when it is off. The tap pair matters a little only because its threshold moves the tap node, and the DAC sits near the edge of saturation at the slow corners. So the dump pair is the cause, as the review said.

The 30-seed run (10 mV sigma on every summer device, seeds 1 to 30) gave a spread of 2.5 to 4.0 mV at code 63 over the corners. That is about half of the 7.5 mV the review estimated, but it was still the largest part of the offset change, with a worst seed of 8.3 mV at ff_cold.

## The fix for the dump pair

In the fix that was tried, each side of the dump pair is 9 fins instead of 16, drawn as three 3-fin fingers, each its own device, as the kit draws wide devices. At code 0 the pair runs at 17 uA a fin, close to the tap pair's density at code 63. This puts the dump node at 0.22 V at ss_hot (it was 0.30 V). The tap node already sits at 0.20 V at code 63, so the DAC keeps the same headroom it has there. The higher density lowers the pair's gm/Id to about 0.7 of what it was, and three fingers average three independent thresholds.

| figure (mV) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| one dump finger +10 mV, change at 63 | 0.62 | 0.49 | 0.67 | 0.53 | 0.76 |
| sigma of the change at 16, before / after | 0.34 / 0.10 | 0.32 / 0.13 | 0.29 / 0.08 | 0.35 / 0.13 | 0.40 / 0.13 |
| sigma of the change at 32, before / after | 0.82 / 0.28 | 0.76 / 0.34 | 0.74 / 0.24 | 0.82 / 0.32 | 0.95 / 0.34 |
| sigma of the change at 63, before / after | 3.28 / 1.53 | 2.52 / 1.37 | 3.63 / 1.65 | 2.63 / 1.31 | 3.98 / 1.83 |
| worst seed at 63, before / after | 6.9 / 4.1 | 5.3 / 4.2 | 7.8 / 4.3 | 5.5 / 3.8 | 8.3 / 4.1 |

What is left at code 63 comes from the dump fingers (about 1.2 mV at ss_hot) and from the main pair, its tails and the tap pair (about 0.7 mV together). Those three move the offset only because the summer's gain changes a little with the code. A smaller dump pair also shunts the outputs less at high codes, where its common node floats and both devices conduct between outp and outn. As a result, the tap at code 63 grew by 0.6 to 4% (61.3 to 76.3 mV over the corners). The dfe_loop bench saw the gain at code 0 rise by 0.14 to 0.30 dB and the 1 dB compression level at the output rise from 114.7 to 118.5 mV at ff_hot and from 188.1 to 197.3 mV at ss_cold.

## One-device DAC bits (C4)

Each bit used to be one device, and 10 mV on one device moved its current by 9% (ss_hot) to 18% (ff_cold). That is about 6 units on the MSB at ff_cold, and the DAC stepped backwards at a major carry in 23 to 27 of the 30 seeds. The worst backward step was 3.5 to 8.0 mV.

In a trial every unit was its own 1-fin device, each bit keeping its one pair of switches, and cheaper splits were tried at the two extreme corners.

| units drawn as | devices a summer | ss_hot | ff_cold | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| one device a bit (before) | 38 | 23 | 27 | 26 | 26 | 25 |
| 4-fin devices | 53 | 13 | 19 | | | |
| 2-fin devices | 68 | 6 | 18 | | | |
| 1-fin devices (trial) | 99 | 3 | 13 | 8 | 7 | 5 |

The table gives the seeds of 30 that step backwards at any major carry. Only the 1-fin units leave most seeds monotonic at ff_cold, the corner where the units run closest to weak inversion. The worst backward step is now 0.16 mV (ss_hot) to 0.97 mV (ff_cold), under one code.

## Cost

The summer grows from 38 to 99 devices, so the lane with its two summers gains 122 devices (about 12% on its 1,030). Every bench that loads the tra with summers pays for this too. The tra bench at ss_hot took 308 CPU seconds against 160 before, on a machine with other runs going. The loop delay is unchanged (33.8 ps at ss_hot, 31.0 ps at ss_cold). tra_jitter moved from 0.0043 to 0.0045 UI at ss_hot, and tra_gain_offset_db stayed at 9.62 dB. If the lane's CPU budget cannot take the extra devices, the 2-fin units (68 devices a summer) are the next choice. They are still monotonic in most seeds at ss_hot but not at ff_cold.

## Bench runtime

The first version stepped the code on sources through one DC sweep. Every point fell back to gmin stepping (about 300 iterations a point), and the bench took 80 to 130 CPU seconds at ss_hot. The bench now places one summer instance for each code and decision state, with the pins tied to the rails, and solves them all in one operating point with KLU. Only the outputs are saved, because `print` searches every saved vector for each name. A 1 Gohm leak on every node keeps the floating dump and tap nodes from tripling the iterations, and moves the outputs by under 5 uV. A corner now takes 50 to 54 CPU seconds, most of it the 720 summer instances of the seed run.

## In the product

The summer keeps one device a DAC bit, because the 1-fin units cost 122 lane devices and doubled the tra bench (c4_tap_dac in signoff/pending), so the table's 1-fin row and the unit-device paragraphs above describe a trial, not the cell. The finger-drawn dump pair is in the product. It was taken out for a while after CI on commit bae2e16 failed at tt, where the characteriser's slicer trim search gave decisions that did not rise with the input ([1, 0, 1, 1, 1, 1, 1, 1]). That failure was not met again once the operating points were made to converge (doc/notes/lane-operating-point.md): the tt lane with the finger-drawn dump pair trained and ran with 0 errors, first with the slicer's code inverters still in the cell and again with the complement pins. Its cause was not found.
