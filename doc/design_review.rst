Design review
=============

Faults found by reading the plan against the specification, each with the case that shows it, and how
the design answers it. A case is closed only by the test or run named beside it. "Not covered yet"
names the part that the run waits for.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - With cal_en set, every offset from the CTLE to the slicer lands on the slicer trim. The TRA's
       9 dB amplifies the front end's share, so the path offset at a slicer is 50 to 72 mV sigma
       against a +/-70 mV trim, and a 30-seed run misses the 12 mV residual almost every time.
     - high
     - A signed 6-bit offset DAC (+/-100 mV at the TRA input), searched first on the sum of the
       four slicers, then the per-slicer trims. It now pushes and pulls current at the TRA inputs
       (see C1 below).
     - ``make review_r1`` (tra_offset bench: range, step, common-mode shift). The residual itself
       waits for the offset bench (not covered yet).
   * - R2
     - The divider and the even shift chain ran on the same CK edge, so a register loaded by the
       divided clock had a few ps of hold. Where the race flips with corner, one path slips two bits
       and the word order changes.
     - high
     - Each output register is clocked half a 6.4 GHz cycle away from its own shift chain by a
       divided clock from the opposite phase (see the changed plan below), so it has about 78 ps of
       setup and of hold, and no register changes within 200 ps of the rising clk_div edge.
     - ``make review_r2`` (demux_timing bench at all five corners, with the bit order checked);
       prbs_every_corner later.
   * - R3
     - Verilator rejects timing controls inside a DPI-exported task, and a zero-time poll loop spins
       inside one time step, so the training bench hangs.
     - high
     - The testbench owns time and the APB master and calls one zero-time DPI import per word
       clock; the C code runs on its own coroutine.
     - Not covered yet: waits for the logic bench.
   * - R4
     - Noise and jitter were added to the model's eye but not to the transistor eye, which alone
       costs more than the 20% agreement allows.
     - high
     - Compare the noiseless model waveform with the transistor waveform, same bits and eye code.
       Noise and jitter go only into the margin.
     - Eye code: tests/test_measure.py. The comparison waits for the model (not covered yet).
   * - R5
     - A coupling corner under 10 MHz is a time constant of hundreds of UI. A source sitting on a bit
       level through the operating point charges the coupling capacitors to it, and most of that
       offset is still there in the compared window.
     - high
     - The bench transmitter holds zero differential through the operating point and until its
       first bit. The lane runs 230 UI and compares from the first whole word after the measured
       channel delay plus 20 UI.
     - Lane bench at tt (prbs_typical, prbs_bits_typical).
   * - R6
     - PRBS31 wander behind a 10 MHz coupling corner is about three times the 2 mV noise that the
       margin assumes, and PRBS7 never shows it.
     - medium
     - Coupling corner at 200 kHz or below; the model's channel carries the coupling network.
     - frontend bench prints the coupling corner. PRBS31 and the margin wait for the model and
       logic (not covered yet).
   * - R7
     - The DFE loop was 67 ps at the slow corners, more than the 62.5 ps UI of the later 16 Gb/s
       mode, and the flops were only specified at 6.4 GHz.
     - medium
     - Loop budget 55 ps plus 2 ps of duty error at the slow corners; flops work at 8 GHz.
     - ``make review_r7`` (dfe_loop bench at ss_hot and ss_cold).
   * - R8
     - An eye that just meets 60 mVppd and 0.40 UI leaves too little margin once noise and jitter
       are taken at 1e-12.
     - medium
     - CTLE and TRA sized for a model eye of 120 mVppd and 0.55 UI at every corner.
     - Lane eye at tt now; the margin waits for the model (not covered yet).
   * - R9
     - The CPU tally left out several benches and came to about 180 CPU minutes.
     - medium
     - Every bench counted; the offset bench finds the front end's offset by DC analysis.
     - CI wall time printed by .ci/run.

Review of the changed plan
--------------------------

The plan was changed while the first lane was built: the demultiplexer registers are clocked by divided
clocks from the opposite phase instead of a load enable, the flop has both outputs, one nbias gate
voltage feeds every tail, and the error samples are named to bits d3 and d7. A reviewer who had only the
specification and the changed plan worked cases through it, with short scratch simulations of single
devices on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - C1
     - A constant-current offset DAC on the TRA loads costs its standing current times R1 in common
       mode at every code. At ss_cold and 0.665 V with the CTLE output at 0.45 V, a DAC with enough
       range for 100 mV pulls the TRA output to 0.31 V and the summer tails fall to 0.13 mA.
     - high
     - The DAC moved ahead of the TRA pair onto the CTLE stage-2 load nodes (the TRA inputs), as a
       push-pull DAC that draws nothing at code 0 and moves the two nodes in opposite directions.
     - tra_offset bench (dac_cm_shift_mv, row dac_common_mode) at every corner.
   * - C2
     - Cancelling a 100 mV front-end offset at the TRA loads leaves the TRA pair steered by it. The
       first transistor TRA lost 5 to 15 dB of its gain this way (0.4 dB left at ff_cold).
     - medium
     - Same fix as C1: the pair now sees the corrected input.
     - tra bench with 100 mV planted and corrected (tra_gain_offset_db, jitter_offset_ui, row
       tra_gain_with_offset) at the slow corners.
   * - C3
     - One nbias from a single 4-fin diode: at 0.1 V of drain voltage a tail gives 3.7 to 4.1 uA a
       fin instead of 5, and the diode's own 10 mV sigma moves every current in the lane together
       by about 14%.
     - medium
     - The CTLE and TRA loads are sized for the measured tail currents, not the mirror ratio. The
       mismatch part is open: the reference diode is to be split into unit devices when the offset
       bench exists.
     - Lane at every corner (prbs_every_corner); offset bench (not covered yet).
   * - C4
     - The 5 uA unit does not divide the tap DAC's 0.25 mA into 63 steps, and a binary DAC whose
       MSB is one device is non-monotonic in most mismatch draws, which upsets the LMS and the
       binary search.
     - low
     - Steps are set by whole units and the full scale is whatever 63 units give; the summer's load
       is sized for it. Unit-device DACs with thermometer MSBs wait for the offset bench.
     - Offset bench and logic bench (not covered yet).
   * - C5
     - With no decoupling on nbias, the tap pairs' switching kicks every tail by several percent.
     - low
     - Already handled: bias carries 2 pF on nbias behind a 20 kohm filter.
     - frontend and lane benches.
   * - C6
     - A model step of UI/16 is not a whole number of femtoseconds, so a clock written as 78.125 ps
       slips against the data by about 0.5 UI a microsecond.
     - medium
     - Every model clock is to be derived from the step counter. The rule is in the model's entry
       on the pending list.
     - Not covered yet: waits for the model.
   * - C7
     - The plan had no measured CPU figure; a lane with about 850 devices costs several CPU minutes
       a corner.
     - low
     - Measured: the typical lane takes about 14 CPU minutes, and signoff runs the corners in
       parallel, one ngspice thread each. lane_double stays a stretch row.
     - CI wall time printed by .ci/run.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - The error bit's slot was unnamed. A circuit that captures the error sample with the newest bit
       and logic that assumes the oldest both fit "a fixed slot"; sslms then correlates e with an
       unrelated bit, dlev wanders and the receiver cannot adapt while every row is met.
     - high
     - The slot and polarity are in the port table (e[0] with d3, e[1] with d7, 1 above +dlev). The
       lane sets dlev inside the signal range and compares each error sample with the summer
       voltage of its bit.
     - Lane bench (e_mismatches, row error_slot; e_checked, row error_slot_checked).
   * - S2
     - Front-end offset correction by a sinking DAC on the TRA loads pulls the summers' input common
       mode down; at a slow corner with 100 mV corrected both outputs sit near 0.32 V.
     - high
     - As C1.
     - As C1 and C2. The slow-corner lane eye with a three-sigma offset planted and corrected waits
       for the lane at the slow corners with trained codes (pending).
