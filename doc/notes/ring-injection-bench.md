# ring: injection bench was set up for the typical corner only

The injection bench held band 7 and found VREG for 700 MHz from a parabola through three typical points, and drove the switch from an ideal pulse source. At ss that band cannot reach 700 MHz inside the window, so the bench found too few free-running edges. The bench now trims VREG by secant steps to within 0.01 % at its own corner and moves the band by two codes while VREG lies outside 1.10 to 1.35 V (band 7 at 1.202 V at tt, band 5 at 1.314 V at ss, band 11 at 1.144 V at ff). The pulse comes from the reference receiver and pulse generator on a 100 MHz reference through 50 ohm.

The realignment fraction is now taken on the locked ring. The ring is first locked in the right phase, then a single reference edge is moved by 100 ps with a ramp pair added in series with the reference source. Two slips were met on the way. A PULSE source given a width of zero takes the default width, which held the moved edge low to the end of the run (beta_early -0.08 at tt), so the width is given as 1 ps. The early edge was first moved by 200 ps instead of 100 ps (beta_late 1.08 at tt), because its ramp began one edge time too soon.

The lock range was first found by bisection on fixed frequency offsets from a start at rest. At 1 to 2 % the ring could settle in the other stable phase, where the count still held, so the count alone did not show that the right phase held. The bench now locks the ring in the right phase at 700 MHz and then ramps VREG slowly over 30 reference periods, and the lock range is the free-running offset at the end of the last period with exactly seven SOUT cycles.
