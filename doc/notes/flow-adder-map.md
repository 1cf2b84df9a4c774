# Word clock paths missed through the kit's half adders

With the platform's adder map, synthesis built every sum and count in rx_logic from HAxp5 and FAx1 cells. The PRBS checker's error count (a 32-bit compare, a count of the ones and a saturating 32-bit add in one word clock) and the LMS loops' code updates then ran through long chains of HAxp5, each stage taking about 150 ps at the slow corner. At synthesis the worst word clock path missed by 432 ps. After CTS the error count still missed by 188 ps, and after global routing by 336 ps over 80 to 96 endpoints. repair_timing could not mend it, because neither cell comes in a larger size, and it spent 445 CPU s after CTS and 258 CPU s after global routing trying.

**Cause.** The kit's map turns yosys's adder cells straight into its own HA and FA cells, so ABC never sees the arithmetic and the resizer has nothing to swap them for.

**Fix.** flow/config.mk sets ADDER_MAP_FILE to empty, and ABC maps the adders from ordinary gates. Synthesis then gave 7,026 cells and 925 um2 instead of 6,689 and 868 um2, the worst word clock path met with 970 ps to spare at synthesis, and after global routing the worst setup slack was +145 ps and the worst hold slack +26 ps. repair_timing then took 12 CPU s after CTS and 12 CPU s after global routing.
