# Detailed-route violations at the gates' pins

The detailed router on rx_logic ended its first iteration with 1,600 to 1,900 violations whatever the utilisation, and the iteration after it costs about as much again, because nearly every routing window holds a marker. We wrote the router's report after its first iteration on a copy of the committed configuration's global-route database (one thread, pin access 266 CPU s, first iteration 1,043 CPU s, 1,613 violations) and counted the markers by rule, layer, net and the cell under each one.

| Rule | Layer | Markers |
|---|---|---|
| End-of-line keep-out | M2 | 603 |
| Recheck (redundant wire removed) | M2, M3, M4 | 610 |
| Short | M2 | 108 |
| End-of-line spacing | M2 | 83 |
| Metal spacing | M3, M1, M2 | 138 |
| Others | | 71 |

**Cause.** Two things account for most of the count.

- Pin access on multi-input gates. Of the 603 keep-out markers on M2, 507 lie between two nets that both end on the cell under the marker, always between two inputs on neighbouring 54 nm columns (AO21x1 A2 and B, OA211x2 B and C, OA22x2 A1 and A2, and so on). The M2 landing pads that pin access puts on such pins break M2's end-of-line keep-out, and the router cannot move them. Per instance, AO33x2, AO221x1, AO222x2, AND4x2, OA222x2 and AO32x1 carried one to two such markers each, OA22x2, OA211x2 and AND4x1 0.3 to 0.5, AO21x1 and OR3x1 0.2, and NAND2, NOR2, INV, OAI21 and AOI21 almost none.
- Redundant wire on multi-pin nets. The router's connectivity check removes loops left where a net crosses several routing windows and marks each removed piece for a recheck. The 610 such markers sit on 93 nets, 42 of them with ten or more pins, such as the reset buffer nets that feed 35 to 49 RESETN pins each.

A smaller group (about 75 markers) comes from the word clock's leaf nets at the CLK pins of DFFASRHQNx1 (shorts on M2 and spacing on M1). The other suspects did not hold up. Only 96 markers involve one of the 828 tie nets, the clock tree's non-default rule sits on its four root nets only, and the global route's demand was 24% on M2 and 20% on M3 without overflow. A copy of rtl/ with synchronous resets (no DFFASRHQNx1 and no TIEHI, 7,672 cells after synthesis against 7,181) gave 1,777 markers after the first iteration, and routing on M2 to M5 instead of M2 to M7 ran the first iteration at the same pace.

**Fix.** flow/config.mk keeps ABC away from the gate families whose inputs clash in pin access (AO2\*, AO3\*, OA211\*, OA22\*, OA3\*, AND4\*, AND5\*, OR3\*, OR4\*, OR5\*). The platform's config.mk sets DONT_USE_CELLS with '=' after reading the design's, so the list is set with override and repeats the platform's own entries. Synthesis then gives 7,449 cells and 997 um2 instead of 7,181 and 942 um2. The first iteration ended with 1,135 markers after 727 CPU s, of which 252 keep-out markers on M2 (603 before).
