# tap_preset and the slicer noise

The logic bench's tap_preset case trains twice in one run, first from tap 0 and then with the tap register preset to 12, and requires the same fe_offset and trims from both. When the model parameters were characterised again on the finger-drawn slicer with its complement pins (trim step 3.0 mV at tt, where it was 2.4 mV), three trims came out one code apart, -4 against -5.

**Cause.** The model's slicers add 0.3 mV rms of noise to break ties, and the second training draws a different part of the noise sequence. With the new steps the calibrated offsets sit close to a half code, so the last decision of those trim searches was decided by the noise. With the noise set to 0 both trainings give -5 on every trim and -1 on fe_offset, and so they do at 0.1 mV.

**Fix.** The case plants slicer_noise_rms = 0 (the bench's planted parameters), so its two trainings are deterministic and a code can only move because the preset reached calibration. The other nine cases keep the noise.
