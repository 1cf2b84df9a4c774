# Characteriser's operating point at ss_cold with res_scale 0.85

`make eye_res085` (commit e6be4b7) gave no value at ss_cold. The lane bench stopped in the characteriser, whose DC deck found no operating point. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed ("timestep too small", trouble with node iref). ss_hot with the same override ran to the end (0 of 184 errors, 66.7 mVppd). The model bench, which runs the same characteriser, fails the same way in about 140 CPU s.

**Cause.** The DC deck starts its input sweep at -0.4 V, where the ctle, the tra and the summer are all fully steered, and ngspice has to reach that first point from zero bias. With gmin stepping first (`.options noopiter`) that continuation fails on this exact netlist, and so does the first point of the tap sweep later in the same deck. The point itself is ordinary. Every converging run of this netlist found the same operating point (tra output -231.87 mV at -0.4 V, within the reltol of 1e-3), and the failure goes away under almost any small change to the deck:

| Change to the failing DC sweep | Result |
|---|---|
| none (gmin stepping first) | fails after 63 CPU s |
| Newton first | converges in 1.3 CPU s |
| `.nodeset` on iref and nbias at 0.368 V | converges |
| sweep started at 0 V or at +0.4 V | converges |
| gminfactor 3 in place of 10 | converges |
| no rshunt | converges |
| reference diode as one nfin=4 device | converges |
| summer dump pair as one nfin=9 device a side | converges |
| res_scale 0.8, 0.9, 1.0 or 1.15 | converges |
| itl1=200 and itl2=100 | fails |
| spice3 gmin stepping (gminsteps=20) | fails |
| a plain `op` at -0.4 V, gmin stepping first | converges |
| a plain `op` at -0.4 V, Newton first | fails |

So the case has no second operating point, and neither the fingers nor noopiter is the cause on its own (the fingers converge with Newton first, and noopiter converges with the one-device diode). The stiff node is iref. It is fed by the ideal 20 uA reference and drained only by the four diode fingers, so as gmin falls it has to climb the diode's exponential characteristic at -40 C with almost no capacitance of its own. Whether a given start gets through depends on details as small as a 5% change of the resistors, and the last row shows that Newton first can fail at the same point as well.

**Fix.** The characteriser keeps gmin stepping first for the DC deck. When that run's log shows a failed operating point ("operating point could not be simulated" or "Transient op failed"), it runs the same deck once more with Newton first (direct_current_newton in the run folder) and logs the fall-back. Any other failure, or a failure of the second run, stops the characteriser as before. The circuit and the corner are unchanged.

At tt and ss_hot the first run converges, so the decks and the parameters are exactly those of the previous commit (model bench, 37.5 and 33.1 CPU s). Run by hand with Newton first, the tt and ss_hot DC decks give the same sweeps within 1 uV and the same DAC points, at 2.0 and 1.6 CPU s against 1.4 and 0.9 with gmin stepping first. The fall-back is dear when it is taken, because the failed first run spends about 124 CPU s (63 s in each of its two failing analyses, most of it in the transient operating point) before the 2 CPU s Newton run.

With the fall-back, the case runs to the end at ss_cold with res_scale 0.85:

| Bench | Result | CPU |
|---|---|---|
| model | locked, training 10.848 us, margin 0.7305 UI | 190 s |
| lane | 0 errors in 184 bits, eye 123.39 mVppd and 0.918 UI (model 124.79 mVppd, 1.13% off), training 10.848 us, margin 0.7305 UI | 812 s, 620 s of it in the transient |

The trained codes are ctle 9, tap 0, dlev 33, fe_offset 0 and trims -1.
