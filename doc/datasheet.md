# Rusona datasheet

Rusona receives 12.8 Gb/s NRZ over 25 cm of board trace and 0.5 m of cable (16 dB of loss at 6.4 GHz) and delivers eight decisions and two error samples per 1.6 GHz cycle. This first cut is a pre-layout transistor schematic on the ASAP7 0.7 V models with estimated wire loads of 0.15 fF a net. Figures below come from ngspice runs of the project's benches under `signoff sim` or `signoff run`, and each names its run. Nothing here comes from the model yet, and a short run proves no low error rate: the lane compares 136 bits.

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

## Blocks

Budgets are the architecture's; the measured column is the typical corner unless it names another, from the bench in the last column (`signoff sim signoff/rusona.toml BENCH --corner CORNER`).

| Block | Budget | Measured | Bench |
|---|---|---|---|
| rx_term | 100 ohm, coupling corner 200 kHz or below | 100.0 ohm, 132 kHz (183 kHz at ff) | frontend, all corners |
| ctle (2 x ctle_stage, 0.9 mA each) | peaking 6 to 14 dB at 6.4 GHz, DC gain -6 to 0 dB, output CM 0.45 to 0.60 V | 5.0 to 15.3 dB, -3.9 dB, 0.523 V (0.467 V at ss_hot) | frontend, all corners |
| ctle linearity | 300 mVppd without 1 dB compression | 0.30 dB (0.82 dB at ss_hot) | frontend |
| tra | gain 9 dB, bandwidth 12 GHz and peaking 1.5 dB at the slow corners, added jitter 0.03 UI | 11.7 dB, 43.7 GHz, 0 dB peaking, 0.0007 UI at tt; 10.3 dB, 43.9 GHz, 0.0004 UI at ss_hot; 13.4 dB, 37.3 GHz at ss_cold | tra |
| fe_offset DAC | +/-100 mV at the tra input, common mode held | -128.6 to +125.1 mV at 4.0 mV a step, common mode within 3.7 mV at tt; at least +/-108.8 mV (ff_hot), common mode within 5.1 mV, over the corners | tra_offset |
| dfe_summer | tap 0 to 80 mV, 5% settling within 15 ps, output CM 0.45 to 0.60 V | 68 to 87 mV at code 63, 8.3 to 8.7 ps, 0.458 to 0.584 V over the corners | scratch deck of the summer with two slicer loads |
| strongarm | 25 ps at the slow corners with 20 mV in, trim +/-70 mV at about 2.5 mV, dlev 0 to 150 mV | 7.1 ps to its output at ss_hot, trim -77.9 to +75.2 mV at 2.43 mV, dlev 138 mV at ss_hot (153 mV at tt) | slicer, all corners |
| sr_latch | 10 ps at the slow corners | 16.4 ps at ss_hot (not met; slicer plus latch 23.6 ps against 35 ps) | slicer |
| DFE loop | 55 ps at the slow corners (78.1 ps deadline at 12.8 Gb/s) | 33.3 ps at ss_hot, 31.0 ps at ss_cold | dfe_loop |
| dff | toggles at 8 GHz at the slow corners | toggles at 8 GHz at every corner, 38 ps clock to q at ss_hot | scratch divide-by-2 deck |
| clk_buf | skew and duty error 2 ps, edges 20 ps | 0.26 ps, 0.19 ps, 8.2 ps at ss_hot | demux_timing, all corners |
| demux registers | setup and hold against their chains, no change within 200 ps of clk_div | 72.5 ps worst, 262 ps worst, bit order correct at every corner | demux_timing, all corners |
| bias | vcm_in tracking Vt | 0.440 V (0.420 to 0.459 V over the corners) | frontend, all corners |

The sr_latch misses its own 10 ps because it puts an inverter ahead of each input to remove the hysteresis of a NAND latch (doc/notes). The loop it sits in has 45 ps of slack at 12.8 Gb/s.


## Lane at the typical corner

The lane bench sends 230 UI of PRBS7 from the bench transmitter (800 mVppd open circuit behind 50 ohm per side, 15 ps edges, 150 fF pads) through the channel into the whole receiver on transistors, clocked by the bench's 6.4 GHz pair at a fixed phase. The codes are hand-set for the typical corner and kept in tests/cases/lane_codes.txt (ctle_code 6, dfe_tap 12, dlev 40, fe_offset and trims 0, clock phase 48 ps).

| Figure | Value |
|---|---|
| Channel flight, measured | 53.8 UI |
| Bits compared at d[7:0] | 136 |
| Bit errors at d[7:0] | 0 |
| Slicer decisions in error | 0 |
| Eye height, even / odd summer | 297.7 / 297.1 mVppd |
| Eye width, even / odd summer | 0.919 / 0.906 UI |
| Error samples checked / in disagreement | 34 / 0 |
| Supply power, energy | 3.25 mW, 0.254 pJ/bit |

Runs: `signoff sim signoff/rusona.toml lane --corner tt` and the typical lane of `signoff run signoff/rusona.toml` on a clean clone, which gave the same figures (transistor schematic). The summer outputs limit near +/-180 mV, so the eye height here is the summer's swing more than the channel's opening. The energy counts the supply current of every block from the termination to the demultiplexers, the clock buffer included, but not the bench's sources.

![Eye at the summer outputs, typical corner](plots/eye_tt.png)

![Channel loss](plots/channel_loss.png)

The channel plot comes from `python3 channel/gen_channel.py --plot doc/plots/channel_loss.png`. Its loss is 0.18 dB at DC, 9.9 dB at 3.2 GHz and 16.0 dB at 6.4 GHz; its 1-UI pulse response has a first post-cursor of 50% of the main cursor.

## Runs behind the design review

| Finding | Run | Result |
|---|---|---|
| R1, front-end offset DAC range | `make review_r1` (tra_offset at every corner) | range at least -111.8 to +108.8 mV at every corner; 100 mV planted and corrected to within 2 mV, gain unchanged (10.3 dB at ss_hot) |
| R2, demux and divider timing | `make review_r2` (demux_timing at every corner) | setup 78.3 ps and hold 72.5 ps worst, clk_div gap 262 ps worst, 0 bit-order errors at every corner |
| R7, DFE loop at the slow corners | `make review_r7` (dfe_loop at ss_hot and ss_cold) | 33.3 ps and 31.0 ps against 55 ps |

## Triple-resonance L2/L1 sweep

The ratio L2/L1 trades bandwidth against jitter. With L1 fixed at 0.8 nH, the sweep at ss_hot gives (`TRA_SWEEP=1 signoff sim signoff/rusona.toml tra --corner ss_hot`, also `make tra_sweep`):

| L2/L1 | 1.0 | 1.5 | 2.0 | 2.5 | 3.0 |
|---|---|---|---|---|---|
| Bandwidth (GHz) | 38.1 | 42.1 | 43.9 | 43.7 | 42.6 |
| Peaking (dB) | 0 | 0 | 0 | 0.08 | 0.34 |
| Added jitter (UI) | 0.0011 | 0.0004 | 0.0004 | 0.0008 | 0.0011 |

The design keeps L2 = 2 L1, at the least jitter and the widest bandwidth. Every ratio is far inside the 0.04 UI row, because the stage's bandwidth is several times the 6.4 GHz Nyquist frequency.

## Other corners

The same lane, with the typical corner's hand-set codes, was run at the four other corners (`signoff sim signoff/rusona.toml lane --corner CORNER`, and again in `signoff run signoff/rusona.toml` on a clean clone with the same figures, transistor schematic).

| Corner | Errors / bits | Eye height | Eye width | Energy |
|---|---|---|---|---|
| ss_hot | 0 / 136 | 305.0 mVppd | 0.881 UI | 0.233 pJ/bit |
| ss_cold | 0 / 136 | 336.6 mVppd | 0.889 UI | 0.229 pJ/bit |
| ff_hot | 0 / 136 | 187.9 mVppd | 0.851 UI | 0.287 pJ/bit |
| ff_cold | 0 / 136 | 270.9 mVppd | 0.843 UI | 0.276 pJ/bit |

At the fast corners the error-sample check is not sound with these codes: dlev 40 sits at about 108 mV there, close to the summer's 1 level, and at ff_cold 11 of 34 samples disagree with the bench's 2.4 mV-a-step threshold while none of the data bits is wrong. The error_slot rows are held at the typical corner only, where the threshold is well inside the signal range.

The triple-resonance stage's bandwidth ratio (stretch row, 2.0) is 1.74 to 1.84 over the corners (`signoff sim signoff/rusona.toml tra --corner CORNER`), because the stage's bandwidth is already near 40 GHz with R1 alone against the summers' small input capacitance.

## What is not measured yet

The model, the logic, the training code and the mismatch run are not built, so the trained codes, the timing margin, the residual offset and the model's agreement are open, as is every margin with doubled wire loads. signoff/pending lists each with its reason.

