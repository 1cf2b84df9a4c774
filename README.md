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

RESULTS_TABLE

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
