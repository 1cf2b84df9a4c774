# Channel

The channel is 25 cm of FR4 stripline followed by 0.5 m of twinax, 16.0 dB of loss at 6.4 GHz
between 100 ohm ports. It is bench material, so it uses plain ideal R, L and C and takes none of the
corner scales. `channel.sp` is written by `gen_channel.py` and is never edited by hand.

## Design

Each side is modelled as the odd-mode half of the pair, a 50 ohm line to node 0. The receiver only
uses the differential mode, which two identical halves carry exactly. The common mode sees 25 ohm
rather than the higher even-mode impedance of a real pair, and there is no crosstalk.

The generator works out R, L, C and G per metre from the materials (board Dk 3.8 and tan d 0.02
over smooth copper, twinax Dk 2.25 and tan d 4e-4 over 30 AWG wire). Skin resistance rises as
sqrt(f) and is fitted over 100 MHz to 20 GHz by four R parallel L cells. Dielectric conductance
rises as f and is fitted by four series R-C cells in shunt. One scale (1.44) on both losses then
sets 16.0 dB at 6.4 GHz. It stands for copper roughness, vias and connectors, which the
smooth-copper formulas leave out.

The loss and dispersion sit in a 35 ps ladder of seven pi sections (cutoff near 64 GHz), and a
lossless T line per side carries the rest of the 4127 ps bulk delay. A ladder this short has far
more loss than reactance, so it would be badly mismatched if skin loss went only into the series
arms and dielectric loss only into the shunt arms. We therefore put half of each loss in its own
arm and its dual in the other arm (Z/Y = 50^2 in every section, the Heaviside condition). The
ladder's return loss is then better than 34 dB up to 6.4 GHz, and it carries the loss and
dispersion of the real line. The generator also corrects the cell targets for the extra loss of
lumped sections at high frequency.

Each side holds 271 elements (542 in all).

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | far end, from the transmitter |
| outp, outn | out | near end, to the receiver pads |

## Parameter

| Parameter | Default | Description |
|---|---|---|
| line_delay | 4092.32 ps | delay of each side's T line, the bulk delay less the ladder's 35 ps |

A bench can pass a shorter line_delay to skip flight time in which nothing reaches the receiver. The
T line is lossless and matched, so the output is the same waveform moved earlier by the difference.
The lane bench uses this to drop 48 UI (3750 ps, six clk_div periods) of idle flight, which keeps
the clock phase, the path split and the word boundary where they were against the data. Loss,
dispersion and the figures below do not depend on it, and they are measured at the default.

## Figures

Measured by `python3 channel/gen_channel.py --summary` (ngspice .ac and a transient of a 1 UI
pulse with 5 ps edges, 50 ohm source and load per side).

| Figure | Value |
|---|---|
| Loss at DC | 0.18 dB |
| Loss at 3.2 GHz | 9.92 dB |
| Loss at 6.4 GHz | 16.00 dB |
| Bulk delay | 4127 ps (52.8 UI) |
| Pulse peak, after the pulse centre | 4182 ps |
| Main cursor, of the launched pulse | 36.3% |
| Pre-cursor (-1 UI), of the main cursor | 10.9% |
| Post-cursors (+1, +2, +3 UI), of the main cursor | 50.2%, 25.2%, 14.1% |

`tests/test_channel.py` holds the loss at 6.4 GHz to 16.0 +/- 0.3 dB, checks the transient pulse
response against the inverse FFT of the .ac response, and checks that a line_delay 2 ns short
gives the same pulse 2 ns earlier. `make channel` rewrites the netlist and
`doc/plots/channel_loss.png`.
