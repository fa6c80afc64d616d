# Model: CPU time of the block measurements

With the block measurements on the settled supply, the model bench took 5232 CPU seconds at tt on a loaded machine (signoff sim of bench model). Three parts of it were cut or tried.

1. Lock hold. Each mode ran two injected runs that stepped VREG to a 2 % ring offset after lock and judged the hold from the phase over twelve periods. Their figures (lock_hold_low and lock_hold_high) were printed but read by no row, and bench injection judges the lock range on transistors. The runs were taken out. The lock range that the model reads still comes from the realignment curve.
2. Plots. The noise and operating-point decks of the model bench kept every plot of every analysis, and ngspice slows with each plot it holds, so each analysis's plots are now dropped once written (`destroy all`). The first clean-clone run with this change failed at every corner in the VC1 noise deck (note: Model: the VC1 noise deck lost its pump spectrum).
3. Realignment curve. The beta runs measure the injection's realignment at six ring phase errors (10, 30, 60, 100, 200 and 350 ps) in each mode. With four (10, 60, 200 and 350 ps) and without the hold runs, the beta part took 1142 CPU seconds at tt against 1319 with six, under different machine load, and the model's bandwidth, phase margin and jitter at tt moved by less than a tenth of their margins (jitter 4.17 ps, phase margin within 0.01 deg). The loop bench's agreement figure, which reads the same curve, moved from 61.3 to 54.9 % at tt, from 51.2 to 34.8 % at ss and from 60.5 to 58.9 % at ff (clean-clone run of .ci/run with four points, against signoff sim of the loop bench with six). A tenth of that row's distance from its limit is 4.1, 3.1 and 4.1 points, so the curve went back to six points.

The following table gives the CPU seconds of each part of the block measurements at tt after changes 1 and 2, with four beta points, from signoff sim of bench model on a machine shared with two other benches.

| part | CPU s |
|---|---|
| settled and injected supply, three modes | 1357 |
| realignment (beta), three modes | 1142 |
| slope balance, three modes | 477 |
| presets, three modes | 449 |
| bands | 292 |
| LDO step | 273 |
| delay table | 253 |
| ring noise | 144 |
| pumps | 85 |
| VREFC table | 16 |
| total | 4488 |

In the clean-clone run of .ci/run of this release, without the hold runs and with six beta points, the model bench repeated the datasheet's figures at its digits at every corner: bandwidth 0.93 / 1.05 / 1.08 MHz at tt, phase margin 63.0 deg at ss at the least, jitter 4.18 / 5.70 / 3.22 ps and lock time 98.9 us at ss at the most. Its block measurements took 5303 CPU seconds at tt and 4696 at ss in that run, where the three corners' loop and model benches shared eight cores (the realignment 1566 and 1312, the supply 1328 and 1242).

What is left is measured per mode. The settled supply runs two free-ring runs of 300 and 100 ns for each mode and an injected run as long as the first transistor run, and the realignment curve runs three injected runs a mode. The loop bench reads the 700 MHz share of both from the model bench's measurements of its corner (note: CI: the loop bench measured its blocks again). Measuring the supply creep once, at 700 MHz, and scaling it to the other modes by their ring currents, would cut the largest part. That is a change of method, so it needs the model's rows and the loop's agreement checked at every corner.
