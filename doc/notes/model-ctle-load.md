# CTLE codes off by 5% with a capacitor for the tra

To save an operating point per code, the characteriser measures all 16 CTLE codes in copies of the CTLE, each loaded by the tra's input capacitance at 6.4 GHz instead of a tra. The first stage of code 0 then differed from the same stage in the real chain by 5.3% of its peak at 40 GHz, and by 19% while the stand-in also had the tra's input conductance.

**Cause.** The tra's input admittance is a Miller capacitance that falls from 13.4 fF to 7.9 fF as its gain rolls off, with a conductance that rises to 545 uS at 29 GHz. No capacitor matches it over the band, and a resistor to ground also moved the CTLE's operating point. A strongarm added to the same deck to measure its input capacitance had its inputs on vcm_in, where its reference resistors loaded the bias replica and moved the CTLE's gain by another 2%.

**Fix.** Only the first stage depends on the code, and its output impedance does not. The copies give each code's first stage, the ratio of the chain's first stage to the copy's at code 0 corrects all of them, and the second stage comes from the chain. The chain is run again at code 15 as a check, which the corrected copy meets within 0.22% at ss_hot (the characteriser fails above 1%). The capacitance probes now have their own bias source.
