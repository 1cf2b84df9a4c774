# Offset DAC on the TRA loads

The first TRA carried its offset DAC on its drains as an NMOS current-steering DAC. A plain R1 could then not give 9 dB, because the DAC's standing current forced R1 down; a PMOS bleed from nbias returned that current, but the stage compressed by 1 dB at 24 to 36 mV of input, and the bleed and DAC added a third to the stage's offset sigma.

Worse, with 100 mV of front-end offset cancelled at the loads, the TRA pair itself stayed steered by the offset and its gain fell to between 0.4 dB (ff_cold) and 4.9 dB (ss_hot).

**Cause.** Gain times linear input range of one pair is fixed at 0.7 V, so an offset corrected after the pair has already cost the pair its gain.

**Fix.** The DAC moved ahead of the pair. It pushes and pulls current into the TRA's input nodes, which are the CTLE stage-2 loads, draws nothing at code 0 and leaves the common mode where it was. The bleed is gone.
