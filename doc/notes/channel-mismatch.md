# Channel ladder reflected within one UI

With skin loss only in the series arm and dielectric loss only in the shunt arm, a 35 ps ladder carrying 16 dB was badly mismatched to 50 ohm and reflected within about one UI.

**Cause.** At 6.4 GHz the ladder's loss resistance (about 90 ohm) is larger than its own reactance (about 70 ohm), so Z/Y no longer equals 50² when the losses sit in one arm each.

**Fix.** Each arm carries half of its own loss and the dual of half of the other arm's loss, so Z/Y stays 50² in every section. Return loss is now better than 34 dB up to 6.4 GHz.
