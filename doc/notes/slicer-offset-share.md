# Slicer offset against its trim

The StrongARM's threshold pair sits in parallel with its input pair, and the trim and dlev DAC offsets its gates. The specification gives every device its own 10 mV sigma of threshold offset, whatever its size, so a slicer's offset sigma is the root-sum-square over its devices of 10 mV times each device's sensitivity at the input. We measure that sensitivity by planting delvtrand on one device. `SLICER_PLANT=Nauxp0=0.01` puts +10 mV on that device in every search slicer of the slicer bench, and two more slicers, one planted and one plain, each clocked like the lane, give the shift as `plant_shift_mv`. `make review_r12` runs it at ss_hot on one threshold-pair finger and on one input-pair finger.

## What the planted runs showed

Each run planted +10 mV at ss_hot. The counterpart device on the other side gives the same shift with the opposite sign, so the sigma counts every device of a pair. Shifts are resolved to about 0.3 mV, and 0 means less than that.

| Device | Before: fins, instances a side | Before: shift (mV) | After: fins, instances a side | After: shift a finger (mV) |
|---|---|---|---|---|
| input pair (Ninp) | 12 lvt, 1 | -10.15 | 12 lvt, 2 | -4.94 |
| threshold pair (Nauxp) | 24 lvt, 1 | -17.83 | 12 slvt, 4 | -2.74 |
| latch nmos (Nlatn) | 12 lvt, 1 | -21.67 | 12 slvt, 4 | -3.02 |
| latch pmos (Nlpn) | 3 lvt, 1 | +3.02 | unchanged | +2.19 |
| output precharge (Npren) | 2 lvt, 1 | +0.27 | unchanged | 0 |
| node precharge (Nprexn) | 2 lvt, 1 | -0.27 | unchanged | 0 |
| slicer offset sigma | | 42.4 | | 15.5 |

The review's 31.5 mV counted the two pairs only. The latch nmos pair was the largest share at 30.6 mV, so with 120 slicers in a 30-seed run nearly every run would have put a slicer on a rail of the old ±76 mV trim.

## Cause

The threshold pair had 1.8 times the input pair's gm, so its mismatch counted 1.8 times at the input. It also took two thirds of the tail current, and that set the latch's share. The latch nmos turns on once xp or xn has fallen by a threshold, and its offset reaches the input divided by the differential gain that the input pair has built on xp and xn by then. With most of the current coming from the threshold pair, xp and xn fell fast and that gain was only about 0.46, so each latch device counted twice as much as an input device. In trial runs an rvt latch was worse (-29.9 mV) and a 6-fin one no better, because the gain at xp and xn, not the latch's size, sets its share.

## Fix

| Change | Reason |
|---|---|
| Threshold pair 24 lvt fins to 12 slvt fins in four 3-fin fingers a side | 1.1 times the input pair's gm, and it takes less of the tail current. slvt because the DAC holds the gates about 50 mV below the input common mode. A 20-fin lvt pair had similar sigma but left only 140 mV of dlev at ss_cold. |
| Latch nmos lvt to slvt, four 3-fin fingers a side | slvt alone had a sixth less offset and is faster, and the fingers average the rest |
| Input pair as two 6-fin fingers a side | its share falls from 14.4 to 10 mV sigma at the same input capacitance |
| Tail 40 to 12 fins | the pairs run at lower overdrive and gain more before the latch turns on, 1.7 ps slower than 20 fins at ss_hot |
| Trim DAC unit 14.4 to 6.0 Mohm, dlev unit 16 to 7.2 Mohm | keeps the steps with a threshold pair of less gm, and widens the trim to about ±93 mV at the slow corners |
| MSB code inverters 3 fins, next bit 2 fins | at 1 fin the trim5 inverter sagged 15 mV into its 187.5 kohm load, and the step from -1 to 0 was 1.8 mV against 3.0 |

The fingers add 14 device instances a slicer, 56 to the lane's 1030. The worst of 120 slicers (about 3 sigma, 47 mV) plus 20 mV left from the front end is 67 mV, inside the ±93 mV of trim at the slow corners.

## Results

Slicer bench, five corners, input common mode 0.5 V:

| Corner | Clock to output (ps) | Clock to q (ps) | Trim step (mV) | Trim range (mV) | dlev range (mV) | Hysteresis (mV) |
|---|---|---|---|---|---|---|
| tt | 6.54 | 17.77 | 3.334 | -106.7 to +103.4 | 176.4 | 0 |
| ss_hot | 8.85 | 24.36 | 3.010 | -96.3 to +93.3 | 158.4 | 0.33 |
| ss_cold | 7.66 | 21.36 | 3.005 | -96.1 to +93.2 | 158.1 | 0 |
| ff_hot | 5.87 | 15.33 | 3.658 | -116.9 to +113.6 | 193.2 | 0 |
| ff_cold | 5.05 | 13.34 | 3.747 | -119.8 to +116.2 | 198.1 | 0 |

Before, the same bench gave trim steps of 2.43 to 2.97 mV, about ±76 mV of trim and 138 to 139 mV of dlev at the slow corners, and 7.14 ps and 23.57 ps at ss_hot. Hysteresis read 0 to 0.82 mV in the old slicer's runs, and the bench resolves it to 0.16 mV. dfe_loop gives a loop delay of 34.16 ps at ss_hot and 31.05 ps at ss_cold (33.79 and 30.98 ps before), with the summer's gain and common mode unchanged. The input capacitance stays at 0.27 fF in reset and 0.75 fF in evaluation (tt, 6.4 GHz), and the clock pin falls from 1.3 to 0.9 fF.

The step now depends more on the input common mode. At tt it falls from 3.94 to 2.58 mV from 0.45 to 0.60 V, where it fell from 2.81 to 2.43 mV before, because the stronger DAC pulls the gates further toward vdd/2. The summer's common mode rises with vdd, though, and at its own level in each corner (0.48 V at the slow corners, 0.59 V at the fast ones) the trim step is 2.9 to 3.2 mV and dlev reaches 152 to 170 mV. The characteriser measures the steps at that level. The trim stays monotonic, and the steps measured across its carries from -1 to 0 and 15 to 16 are within 0.2 mV of the average step (ss_hot). The dlev step across 31 to 32 is 2.26 mV against 2.52.

## Back in the product

With the finger-drawn slicer the lane's operating point first failed at tt and at ss_hot with an offset planted ("Timestep too small; initial timepoint: trouble with node iref"), and the slicer went back to one device a pair for a while. The cause was the operating-point search, not the slicer (doc/notes/lane-operating-point.md): every deck now carries a 1e12 ohm shunt on each node and the lane's clocks both start low, and with both the lane converged at every corner on the finger-drawn slicer. The slicer's code inverters have since moved into the logic (doc/notes/slicer-code-complements.md), which left the steps within 1% of the table above.
