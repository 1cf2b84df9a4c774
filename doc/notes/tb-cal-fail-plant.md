# Planted front-end offset stopped training in the bias phase

The first cal_fail case planted 180 mV at the TRA input and expected the calibration to end on the rail of fe_offset. It ended in bias_timeout instead, and calibration never ran.

**Cause.** The sequencer checks for activity in its bias phase, before calibration, with fe_offset still at 0. An offset larger than the signal at the TRA input leaves every decision at 1, so the line looks dead.

**Fix.** bench/logic.py now plants the offset one step beyond the DAC's end code, 33 times fe_step from the params file, which is the smallest offset that the search cannot cancel. A trim_fail case plants 33 trim steps on the even data slicer the same way, and it ends in cal_fail as it should.

**Then in rx_seq.** With tests/cases/model_tt.params the front-end case still ended in bias_timeout: 120 mV trained (fe_offset -30), but 127 mV, inside the DAC's reach of 32 x 4.07 mV = 130 mV, already stopped in the bias phase. The same check also passed a dead line, because slicer noise toggles the data decisions around a zero input. The bias phase is now a plain settling wait, calibration follows (cal_en shorts the input, so it needs no signal), and the signal check runs after calibration with dlev at a detection level of code 8, which noise never reaches. A dead line now ends in result 2 (no signal), and the planted offset in cal_fail.
