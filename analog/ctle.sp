* ctle: two ctle_stage cells, the second on a fixed code
.subckt ctle inp inn outp outn c0 c1 c2 c3 nbias vdd vss

* Both stages are the one cell at 0.9 mA, the mean of the 1.0 and 0.8 mA budgets.
Xstage1 inp inn middlep middlen c0 c1 c2 c3 nbias vdd vss ctle_stage

* Stage 2 sits on code 0, a flat attenuator with only its parasitic zero. Any bank capacitance
* here boosts the first post-cursor negative before stage 1 has zeroed the second one.
Xstage2 middlep middlen outp outn vss vss vss vss nbias vdd vss ctle_stage
.ends ctle
