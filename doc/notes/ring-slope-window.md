# Ring: the slope window closed before E0 at ff, 500 MHz

With the model bench in the right lock point at every mode (see Block measurements: the wrong lock point draws the ring from more than half a period), the slope run at ff, 500 MHz still gave delta of -0.10 to +0.13 ps over VC3 0.4 to 1.4 V, a slope of -0.09 ps/V and no balance point, so the model bench had no working slope loop at ff. A run with the window and the ring nodes saved (build/phase, schematic, VC3 0.4 and 1.4 V) showed why: the window opened 0.05 ns after PULSE and closed at 1.85 ns; the speed path (N4 falling while N1 is high) and the hold path (N3 rising while N4 is high) acted at 0.81 and 0.61 ns, before E0 at 1.13 ns, and their next chance, at 2.81 and 2.61 ns, came after the window had closed in the N2 and N5 high phase at 1.41 to 2.01 ns. A shift before E0 moves E0 and every later edge alike, so delta does not see it. At 600 and 700 MHz, and at 500 MHz at tt and ss, the window was long enough to reach the second ring period.

Fix: the window's hold capacitor grows from 8 to 11 fF (MIM 2.2 by 2.2 um), which moves the expiry at ff to about 2.7 ns by the capacitance ratio (estimated, not measured on a saved window). The slope runs of the model bench's slope part (build/phase, schematic) then balanced in all nine corners and modes: VC3 0.70 to 0.89 V, slope 8.6 to 19.1 ps/V (ff 500 MHz 14.7, tt 700 MHz 8.6 as before, ss 700 MHz 19.1 from 14.1).
