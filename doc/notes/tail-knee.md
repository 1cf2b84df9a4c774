# Tails run below their mirror ratio

At 5 uA per fin an nmos_lvt tail only reaches about 90% of its current at 0.16 V drain-source voltage, so the CTLE tails ran at 0.43 mA a side instead of 0.45 mA.

**Cause.** The FinFET's soft saturation knee at this low current density, and the diode it mirrors sitting at a much higher drain voltage.

**Fix.** The CTLE loads are sized for the measured current, not the nominal one. The bias accuracy over corners is also a finding of the design review (single nbias).
