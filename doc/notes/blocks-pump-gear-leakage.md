# Block measurements: VC drifts after the acquisition gear

The first pump bench held GEAR high to the end of the run and took the leakage from its last 28 ns. VC rose at a rate equal to 1.3 nA into 10 pF in all three pumps (model bench, tt), against 3 to 4 pA over the idle window before the first pulse, with GEAR low. Releasing GEAR 12 ns after the last pulse did not help, because VC then drifted at 2.3 nA the other way while the pump settled from the gear current.

Leakage (leak_a) is now taken over 15 to 35 ns, in the tracking gear before any pulse, and every step is corrected by it. The first pulse in the acquisition gear also carries the gear's own switching and is left out of the gear steps. The drift 3 to 11 ns after the last gear pulse, with GEAR still high, is recorded apart as gear_drift_a (1.5 to 2 nA at tt, about one gear step a reference period) and enters no model figure.
