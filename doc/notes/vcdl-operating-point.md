# vcdl: a false DC operating point with the xhigh_po resistors

At ff, code 3, VC2 0.4 V, gmin stepping converged to a point with hundreds of volts across the bias resistors and NBIAS below ground. The body of the xhigh_po model has a voltage coefficient that turns its resistance negative at such voltages, so the point solves the equations, and the line then did not toggle. The vcdl bench sets gminsteps=0 so that source stepping finds the operating point. A deck that contains the line should use the same option or check that NBIAS is positive (0.8 to 1.0 V at tt).
