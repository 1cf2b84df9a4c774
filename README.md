# Rusona

Rusona is a 12.8 Gb/s NRZ receiver slice for a chip-to-chip port, from the pads to a 32-bit word, on the ASAP7 0.7 V FinFET predictive models. It terminates and equalises the signal from a board trace and a short cable with a two-stage CTLE, amplifies it in a triple-resonance stage, and decides it in two half-rate paths, each with a one-tap DFE, StrongARM data and error slicers and a 1:4 demultiplexer. The analog part is hand-written SPICE, simulated in ngspice on transistors; the logic, training code and real-number model follow.

```
 bench TX -- channel (16 dB at 6.4 GHz) -- rx_term -- ctle (2 stages) -- tra --+-- rx_path even (CK)  -- demux_1to4 -- d[3:0], e[0]
                                                                              |      ^ tap from odd decision
                                                                              +-- rx_path odd (CKB) -- demux_1to4 -- d[7:4], e[1]
 ckp/ckn 6.4 GHz -- clk_buf -- CK, CKB;  clk_div -- register clocks, clk_div 1.6 GHz
 iref 20 uA -- bias -- nbias, vcm_in
```

## Results

The first lane closes at the typical corner on transistors with hand-set codes. Each figure names the command that made it, run from the project's root; all come from the transistor schematic (pre-layout, estimated wire loads), none from the model.

| Figure | Value | Corner | Run |
|---|---|---|---|
| PRBS7 bit errors at 12.8 Gb/s through the channel | 0 of 136 bits compared | tt | `signoff sim signoff/rusona.toml lane --corner tt`, and the lane of `signoff run signoff/rusona.toml` in CI (same figures) |
| Eye height at the summer output, worst path | 297 mVppd | tt | same lane run |
| Eye width at the summer output, worst path | 0.906 UI | tt | same lane run |
| Receiver energy, clock buffer included | 0.254 pJ/bit (3.25 mW) | tt | same lane run |
| Error samples disagreeing with their bit's summer voltage | 0 of 34 | tt | same lane run |
| Channel loss at 6.4 GHz | 16.00 dB | channel netlist | `python3 channel/gen_channel.py --summary` |
| CTLE peaking at 6.4 GHz over ctle_code | 5.0 to 15.3 dB | tt | `signoff sim signoff/rusona.toml frontend --corner tt` |
| Slicer clock to latch output, 20 mV in | 23.6 ps | ss_hot | `signoff sim signoff/rusona.toml slicer --corner ss_hot` |
| DFE loop delay (budget 55 ps) | 33.3 ps | ss_hot | `signoff sim signoff/rusona.toml dfe_loop --corner ss_hot` |
| Worst demux register setup and hold | 72.5 ps | ss_hot | `signoff sim signoff/rusona.toml demux_timing --corner ss_hot` |

The same codes also close the lane at ss_hot, ss_cold, ff_hot and ff_cold with no error over 136 bits (`signoff sim signoff/rusona.toml lane --corner CORNER`, figures in doc/datasheet.md). The specification wants those corners run with codes trained on the model, which is not built yet, so the datasheet lists that as open.

Every figure comes from the transistor schematic (pre-layout, with estimated wire loads) unless it says otherwise; none comes from the model yet. Only `signoff run` on signoff/rusona.toml signs the design off, and only its last line SIGNOFF PASS means signed off. Until then the open items are listed in signoff/pending with their reasons.

## Set-up and use

The project needs the `signoff` command, ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT` and Python 3.11. Each of these two commands installs the Python packages it needs (requirements.txt) and then runs:

```
make lane    # the typical-corner lane on transistors
make test    # unit tests, the whole sign-off, then the open items (what CI runs)
```

Other targets: `make channel` regenerates the channel netlist and its loss plot, `make frontend tra tra_offset slicer dfe_loop demux_timing` run one block bench at the typical corner, `make review_r1 review_r2 review_r7` run the benches behind the design review at their corners, and `make tra_sweep` sweeps L2/L1 at the slow corners.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | leaf cells (one block a file) and the levels above |
| channel/ | channel generator and the netlist it writes |
| bench/ | command benches run by signoff, and the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, cases written here (tests/cases) and fixtures from elsewhere (tests/fixtures) |
| doc/ | datasheet, architecture, design review, design notes and plots |
