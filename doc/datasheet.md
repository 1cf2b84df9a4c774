# Rusona datasheet

Rusona receives 12.8 Gb/s NRZ over 25 cm of board trace and 0.5 m of cable (16 dB of loss at 6.4 GHz) and delivers eight decisions and two error samples per 1.6 GHz cycle, which the logic builds into 32-bit words at 400 MHz. It trains itself: the logic and the C training code find the CTLE code, the DFE tap, the error threshold, the front-end offset and the four slicer trims on a real-number model of the lane, characterised at the corner, and the transistor lane then runs on those codes. The analog part is a pre-layout transistor schematic on the ASAP7 0.7 V models with estimated wire loads of 0.15 fF a net. Every figure below names its run and says whether it comes from the transistor schematic or from the model. A short run proves no low error rate: the lane compares 200 bits a corner, and an error rate from the model is an estimate with the noise and jitter it assumes.

## Ports

| Port | Direction | Description |
|---|---|---|
| rxp, rxn | in | pads, 100 ohm differential termination, AC coupled on chip |
| ckp, ckn | in | complementary 6.4 GHz clock, rail to rail |
| iref | in | 20 uA bias reference, sunk by the lane |
| cal_en | in | ties the CTLE input to its common mode for offset calibration |
| ctle_code[3:0] | in | CTLE stage-1 peaking, 0 (least) to 15 |
| fe_offset[5:0] | in | front-end offset, two's complement, positive raises the output |
| dfe_tap[5:0] | in | DFE tap current, 0 to 63 units |
| dlev[5:0] | in | error slicer threshold, about 2.4 mV a step, shared by both paths |
| trim_de, trim_ee, trim_do, trim_eo [5:0] | in | slicer trims (data and error, even and odd), two's complement, positive raises the threshold |
| d[7:0] | out | decisions, valid around the rising edge of clk_div |
| e[1:0] | out | error samples, 1 when the summer output was above +dlev |
| clk_div | out | 1.6 GHz clock for the logic |
| vdd, vss | supply | 0.7 V +/-5% |

Every code pin is static and driven to vdd or vss. The bits of one clk_div cycle leave in this order:

| Output | Bit in time order (0 oldest) |
|---|---|
| d0 | 0 |
| d4 | 1 |
| d1 | 2 |
| d5 | 3 |
| d2 | 4 |
| d6 | 5 |
| d3 | 6 |
| d7 | 7 |
| e0 | error sample of the bit in d3 |
| e1 | error sample of the bit in d7 |

Even bits (d[3:0]) are decided on the rising edge of CK and odd bits (d[7:4]) on the rising edge of CKB. Note that the divider starts in any state, so the first bit of a word is not tied to any bit of the data: the logic aligns words itself.


The registers that drive the codes are in doc/register_map.md.

## Blocks

Budgets are the architecture's. The measured column gives the typical corner and the range over the five locked corners, transistor schematic, from the bench in the last column: the dfe_loop, frontend and slicer and demux figures from `signoff sim bench/crossed.toml BENCH --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 1` (the crossed configuration adds corners only, and gives the locked corners the figures of signoff/rusona.toml), the tra and tra_offset figures from `signoff run signoff/rusona.toml` in CI.

| Block | Budget | Measured | Bench |
|---|---|---|---|
| rx_term | 100 ohm, coupling corner 200 kHz or below | 100.0 ohm (85 to 115 ohm with the passive spread), 132 kHz (100 to 183 kHz) | frontend |
| ctle (2 x ctle_stage, 0.9 mA each) | peaking over the code range, linear to 300 mVppd in, output CM 0.45 to 0.60 V | 0.4 to 14.6 dB at 6.4 GHz (top code 12.8 to 16.2 dB over the corners), DC gain -14.8 dB (-13.8 to -16.0 dB), compression at 300 mVppd 0.01 dB (0.16 dB at ss_hot), output CM 0.526 V (0.461 to 0.589 V) | frontend |
| tra | gain 9 dB, bandwidth 12 GHz and peaking 1.5 dB at the slow corners, added jitter 0.03 UI | see the section against R1 alone | tra |
| fe_offset DAC | +/-100 mV at the tra input, common mode held | -130.0 to +126.4 mV at 4.07 mV a step at tt; at least -112.6 to +109.5 mV (ff_cold); common mode within 5.4 mV | tra_offset |
| dfe_summer | linear past the data level, tap settles to 5% within 15 ps, output CM 0.45 to 0.60 V | gain -1.6 dB (-0.8 to -2.9 dB), 1 dB compression at 154 mV out (115 mV at ff_hot to 188 mV at ss_cold), tap about 60 to 76 mV at code 63 over the corners (characteriser's tap step times 63; the dfe_loop bench's tap_step_mv, 46 to 59 mV, is the step between decisions at code 23, twice the tap there), settling 8.6 ps (7.1 to 10.0 ps), output CM 0.535 V (0.479 to 0.593 V) | dfe_loop |
| strongarm | 25 ps at the slow corners with 20 mV in, trim +/-70 mV at about 2.5 mV, dlev 0 to 150 mV | 7.1 ps to its output at ss_hot, trim -77.9 to +75.2 mV at 2.43 mV at ss_hot, dlev 153 mV at tt and 138 mV at ss_hot (not met at 0.665 V) | slicer |
| sr_latch | 10 ps at the slow corners | 12.0 ps at tt, 16.4 ps at ss_hot (not met; slicer plus latch 23.6 ps against 35 ps) | slicer |
| DFE loop | 55 ps at the slow corners (78.1 ps deadline at 12.8 Gb/s) | 26.3 ps at tt, 33.8 ps at ss_hot, 31.0 ps at ss_cold | dfe_loop |
| dff | toggles at 8 GHz at the slow corners | toggles at 8 GHz at every corner, 38 ps clock to q at ss_hot | scratch divide-by-2 deck of the first lane |
| clk_buf | skew and duty error 2 ps, edges 20 ps | 0.26 ps, 0.19 ps, 8.2 ps at ss_hot | demux_timing |
| demux registers | setup and hold against their chains, no change within 200 ps of clk_div | 72.5 ps worst, 265.5 ps worst, bit order correct at every corner | demux_timing |
| bias | vcm_in tracking Vt | 0.440 V (0.420 to 0.459 V) | frontend |

The CTLE's DC gain is far below the first plan's -6 to 0 dB on purpose: with the old gain the summers limited on every bit (review R10), and the front end now loses about 14 dB at low frequency so that every stage after it stays linear. The sr_latch misses its own 10 ps because it puts an inverter ahead of each input to remove the hysteresis of a NAND latch (doc/notes); the loop it sits in has 44 ps of slack at 12.8 Gb/s. dlev reaches only 136 to 141 mV at 0.665 V, which still covers the trained data levels (at most 126 mV, at ss_cold).

## Training on the model

The model bench characterises the corner, finds the sampling phase from the model's pulse response, trains from reset to PRBS7 lock through the logic and the C training code in Verilator, and takes the timing margin from the statistical eye of the model's pulse response at the trained codes (2 mV rms noise, 0.01 UI rms random jitter, estimated 1e-12). Run: the model bench of `signoff run signoff/rusona.toml` in CI (model).

| Corner | Training to PRBS lock | Timing margin at 1e-12 (estimate) | ctle_code | dfe_tap | dlev | fe_offset | trims de, ee, do, eo | Clock phase |
|---|---|---|---|---|---|---|---|---|
| tt | 10.85 us | 0.726 UI | 8 | 0 | 36 | 0 | -1, -1, -1, -1 | 30 steps |
| ss_hot | 10.85 us | 0.695 UI | 6 | 3 | 29 | 0 | -1, -1, -1, -1 | 30 steps |
| ss_cold | 15.97 us | 0.738 UI | 6 | 3 | 57 | -1 | -8, -8, -8, -8 | 29 steps |
| ff_hot | 10.85 us | 0.661 UI | 11 | 0 | 19 | 0 | -1, -1, -1, -1 | 31 steps |
| ff_cold | 10.85 us | 0.739 UI | 11 | 0 | 38 | 0 | -1, -1, -1, -1 | 30 steps |

![Training trace at tt](plots/training_tt.png)

![Bathtub at the slow corners](plots/bathtub_slow.png)

Both plots come from `make model_plots` (model bench at tt, ss_hot and ss_cold, then bench/model_plots.py), model.

## Lane at every corner, trained codes

The lane bench trains as the model bench does and then sends 246 UI of PRBS7 from the bench transmitter (800 mVppd open circuit behind 50 ohm per side, 15 ps edges, 150 fF pads) through the channel into the whole receiver on transistors, at the trained codes and with the bench clock at the model's eye centre. It compares 200 bits at d[7:0] and then runs the model on the same bits, phase and eye code. Run: the lane bench of `signoff run signoff/rusona.toml` in CI (transistor schematic, and model for the last three columns).

| Corner | Errors / bits | Eye height | Eye width | Energy | Error samples checked / wrong | Data level / summer 1 dB level | Model height, width | Height, width error |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 200 | 140.5 mVppd | 0.924 UI | 0.272 pJ/bit | 24 / 0 | 79.7 / 173.2 mV (0.46) | 140.5 mV, 0.924 UI | 0.0%, 0.0% |
| ss_hot | 0 / 200 | 116.4 mVppd | 0.926 UI | 0.253 pJ/bit | 24 / 0 | 63.9 / 145.9 mV (0.44) | 113.8 mV, 0.920 UI | 2.3%, 0.7% |
| ss_cold | 0 / 200 | 207.3 mVppd | 0.901 UI | 0.245 pJ/bit | 29 / 0 | 122.6 / 202.1 mV (0.61) | 210.8 mV, 0.895 UI | 1.6%, 0.7% |
| ff_hot | 0 / 200 | 77.2 mVppd | 0.929 UI | 0.307 pJ/bit | 24 / 0 | 44.4 / 105.2 mV (0.42) | 74.8 mV, 0.924 UI | 3.1%, 0.5% |
| ff_cold | 0 / 200 | 149.9 mVppd | 0.922 UI | 0.293 pJ/bit | 24 / 0 | 85.2 / 168.1 mV (0.51) | 150.2 mV, 0.922 UI | 0.2%, 0.1% |

Where the summer stays within 1 dB of its small-signal gain over everything the stages ahead of it can drive, the summer level in the table is the largest output measured, a lower bound of its 1 dB level, and the ratio is an upper bound.

## What the DFE tap does at ss_hot

The same lane at ss_hot with the trained codes, once with the trained tap (3) and once with dfe_tap set to 0 (`LANE_TAP=0 signoff sim signoff/rusona.toml lane --corner ss_hot`, transistor schematic):

| Tap | Errors / bits | Eye height | Eye width |
|---|---|---|---|
| trained (3) | 0 / 200 | 116.4 mVppd | 0.926 UI |
| 0 | 0 / 200 | 110.2 mVppd | 0.916 UI |

The tap buys 6.2 mV and 0.010 UI at ss_hot. It has little to do, because sign-sign LMS sets the CTLE code on the error times the bit two back, and the code that zeroes the second post-cursor leaves the first one small: the trained tap is 3 codes (about 3.5 mV) at the slow corners and 0 at tt and the fast corners, where the first post-cursor is at or below zero and the tap, which only subtracts, rests on its lower code. The model agrees with the transistors on the tap-0 eye within 0.1% in height and 0.5% in width (same run).

At ff_hot the eye is 77 mVppd, short of the plan's sizing target of 120 mVppd at every corner (the rows hold 60 mVppd at the slow corners only), because the front end's gain falls at hot with fast transistors and low passives. Its timing margin in the model is still 0.66 UI.

## Triple-resonance stage against R1 alone

The tra bench drives the stage from a CTLE stage with PRBS7 and loads it with two summers, then runs the same pair with R1 alone at the same current and loads. Run: the tra bench of `signoff run signoff/rusona.toml` in CI, transistor schematic.

| Corner | Stage | Gain | Bandwidth | Peaking | Added jitter |
|---|---|---|---|---|---|
| ss_hot | TRA | 9.64 dB | 12.77 GHz | 0.00 dB | 0.0043 UI |
| ss_hot | R1 alone | 9.36 dB | 8.70 GHz | 0.00 dB | 0.0087 UI |
| ss_cold | TRA | 12.37 dB | 12.43 GHz | 0.00 dB | 0.0006 UI |
| ss_cold | R1 alone | 12.07 dB | 8.51 GHz | 0.00 dB | 0.0038 UI |
| tt | TRA | 10.89 dB | 13.73 GHz | 0.04 dB | 0.0007 UI |
| tt | R1 alone | 10.60 dB | 9.43 GHz | 0.00 dB | 0.0026 UI |
| ff_hot | TRA | 8.60 dB | 15.41 GHz | 0.24 dB | 0.0049 UI |
| ff_hot | R1 alone | 8.33 dB | 10.71 GHz | 0.00 dB | 0.0050 UI |
| ff_cold | TRA | 11.59 dB | 14.89 GHz | 0.17 dB | 0.0010 UI |
| ff_cold | R1 alone | 11.30 dB | 10.35 GHz | 0.00 dB | 0.0012 UI |

Bandwidth ratio (stretch row, 2.0): 1.46 at tt, 1.47 at ss_hot, 1.46 at ss_cold, 1.44 at ff_hot, 1.44 at ff_cold. Not met: the inductors add about half again to the bandwidth of R1 alone, not twice, because the pair's drains and the coils' 10 ohm per nH load the resonances.

Gain with 100 mV of front-end offset planted and corrected (project row tra_gain_with_offset, 9 dB at the slow corners): 10.88 dB at tt, 9.62 dB at ss_hot, 12.38 dB at ss_cold, 8.56 dB at ff_hot, 11.59 dB at ff_cold.

## Logic bench

Ten cases of the logic, the C training code and the model at the typical corner's committed parameters (tests/cases/model_tt.params) in Verilator, and the Icarus reset test: 0 failed checks, 10 cases, 0 output bits unknown after reset. Run: the logic bench of `signoff run signoff/rusona.toml` in CI. The cases are PRBS7 training to lock, PRBS31 lock, a front-end offset one step beyond fe_offset (result 3), a slicer offset one step beyond its trim (result 3), a dead line (result 2), the calibration, adaptation and lock time-outs (results 4, 5 and 6), an unmapped APB address (PSLVERR) and calibration started with the tap preset to 12.

## Triple-resonance L2/L1 sweep

The ratio L2/L1 trades bandwidth against jitter. With L1 fixed at 7.1 nH, the sweep at ss_hot gives (`TRA_SWEEP=1 signoff sim signoff/rusona.toml tra --corner ss_hot`, also `make tra_sweep`, transistor schematic):

| L2/L1 | 1.0 | 1.5 | 2.0 | 2.5 | 3.0 |
|---|---|---|---|---|---|
| Bandwidth (GHz) | 12.45 | 12.80 | 12.77 | 12.52 | 12.16 |
| Peaking (dB) | 0 | 0 | 0 | 0.08 | 0.25 |
| Added jitter (UI) | 0.0035 | 0.0039 | 0.0043 | 0.0050 | 0.0061 |

Now that the stage runs at the least current that keeps 12 GHz, the trade shows: a larger L2 stretches the response toward the third resonance and rings longer, so the jitter rises steadily with the ratio, while the bandwidth peaks near 1.5 to 2. The design keeps the specification's L2 = 2 L1, within 0.04 GHz of the widest bandwidth, at 0.0043 UI against the 0.04 UI row.

## Crossed corners

Outside CI, each block's shortest bench also ran at seven crossings of the specification's ranges that the locked corners leave out (ss transistors with passives at 0.85 at both temperatures and both supply ends; ff transistors at 125 C and 0.665 V with passives at 1.15 and at 0.85; ff at -40 C and 0.665 V with passives at 1.15), through the configuration bench/crossed.toml (`make crossed`, transistor schematic). Every block worked at every crossing. The misses, with the whole table in doc/crossed_corners.md:

| Crossing | What missed | Locked corner beside it |
|---|---|---|
| ss_hot_665mv_r085 | tra gain with 100 mV planted and corrected 7.59 dB (project row 9 dB, held at the locked slow corners); fe_offset DAC -97.6/+94.8 mV (budget +/-100 mV) | 9.62 dB, -141.2/+137.4 mV at ss_hot |
| ss_hot_735mv_r085 | tra gain with offset 7.73 dB; DAC +98.9 mV | as above |
| ss_cold_665mv_r085 | DAC +99.98 mV | +143.5 mV at ss_cold |
| ff_hot_665mv_r085 | tra gain with offset 8.43 dB | 8.56 dB at ff_hot, where the row does not apply |
| ff_hot_665mv_r115, ff_cold_665mv_r115 | tra bandwidth 11.9 and 11.3 GHz (budget 12 GHz, set at the slow corners) | 15.4 and 14.9 GHz |
| every corner | sr_latch 11.0 to 16.4 ps against its 10 ps budget; tra bandwidth ratio 1.43 to 1.47 (stretch row 2.0) | |

The tra gain and the DAC range at ss with low passives stay listed in signoff/pending: a stage whose gain tracks R1 down with the passive spread needs more current or a larger R1 at that crossing, and the DAC's unit currents do not follow the CTLE's load resistors there. The DAC still cancels +/-100 mV at every crossing, at codes +/-30. The tra figures at the crossings were taken on a CTLE stage with 1650 ohm of degeneration, before its last change to 1720 ohm; the frontend and tra_offset runs are on the final circuit.

![Eye at the summer outputs, typical corner, trained codes](plots/eye_tt.png)

The eye plot is the typical lane of that CI run (`make eye_plot` copies it from `make lane`).

## Channel

![Channel loss](plots/channel_loss.png)

The channel plot comes from `python3 channel/gen_channel.py --plot doc/plots/channel_loss.png`. Its loss is 0.18 dB at DC, 9.9 dB at 3.2 GHz and 16.0 dB at 6.4 GHz; its 1-UI pulse response has a first post-cursor of 50% of the main cursor. The lane instantiates the channel's lossless T lines 48 UI shorter than its bulk delay, which changes nothing but the idle flight (doc/notes/lane-idle-flight.md).

## Runs behind the design review

| Finding | Run | Result |
|---|---|---|
| R1, front-end offset DAC range | `make review_r1` (tra_offset at every corner), and the tra_offset bench in CI | range at least -112.6 to +109.5 mV at every corner (ff_cold); 100 mV planted and corrected to within 1.4 mV, gain 9.62 dB at ss_hot |
| R2, demux and divider timing | `make review_r2` (demux_timing at every corner) | setup 78.2 ps and hold 72.4 ps worst, clk_div gap 265.5 ps worst, 0 bit-order errors at every corner (first lane and crossed corners) |
| R7, DFE loop at the slow corners | dfe_loop at the slow corners through bench/crossed.toml | 33.8 ps at ss_hot and 31.0 ps at ss_cold against 55 ps |
| R10 to R16 | see doc/design_review.rst | |

## Continuous integration

`.ci/run` on a clean clone of the project (commit 69de154) beside a read-only copy of the shared material, with an empty HOME and CI=true, on the development machine (8 cores, shared with other simulations for part of the time): exit 0, 281 unit tests passed, `signoff run` ended SIGNOFF OPEN with 20 of 26 spec items met, every failure on the pending list, and the three planted faults caught (tra_inductor_unit by tra_jitter, trim_polarity by training_time, tap_update_sign by logic_bench). Wall time 25 min 39 s, CPU time 125.4 minutes (124.6 user, 0.8 system, the simulators included), within the 150 CPU minutes a 2-core machine allows. The figures above come from the run before it, on commit f9e47db, which differs only in documents, a comment and the lane target of the Makefile; that run gave the same figures at every corner (25 min 5 s, 121.2 CPU minutes). The lane costs about 12 CPU minutes a corner with its model steps, the model bench about 1.5.

## What is not measured yet

The mismatch run (offset bench, offset_residual), the logic's OpenROAD flow and its rows, the lane with every wire load doubled, the Python jitter and noise budget, and the slow-corner lane with a three-sigma front-end offset planted and corrected are not built yet. signoff/pending lists each with its reason, and also the two misses at crossed corners (tra gain with offset, and the fe_offset DAC range, at ss with the passives at 0.85).
