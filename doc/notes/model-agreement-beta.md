# Model: agreement run with the first injection bench's beta

The agreement run (+100 ps step at the fifth reference edge, eleven periods, VC1 twenty steps high) gives an integrated normalised error of 1.46, with a realignment of 0.36 at the first injection after the step (model, tt typed set). The step makes the ring 100 ps early, and the typed curve holds the early-ring beta of 0.36 there. The transistor run realigned 0.50, which gives about 0.99 over the same seven periods, so the model and the transistors differ by about 48 % against the 20 % limit. The model reads beta as a curve against the phase error, so the row depends on the injection bench measuring that curve on the locked ring at the loop's band and VREG (DR-26). The figure is formed by the loop bench from the measured curve at each corner.
