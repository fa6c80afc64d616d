# polsense: the sampling delay missed the low half of SOUT

The first polarity sampler recharged its delay node through about 45 kohm into a 9.5 fF MIM load and sampled SOUT 1.17 ns after the rising PULSE (standalone deck, tt). At 700 MHz that is after E0 in the right phase, so the sampler read SOUT high in both phases and gave POL = 0 in mode 6 for both (bench polsense, tt, schematic). With about 7 kohm and 3.6 fF the sample came 470 ps after PULSE, and the bench gave POL = 1 in the right phase and 0 in the other in every mode, with at least 274 ps between the sample and the nearest SOUT edge (tt, schematic).

The stretched injection gate then moved E0 about 0.2 ns later after PULSE, which would have left only about 0.1 ns before the sample at 700 MHz. The resistor was raised to about 17 kohm and the load to 6 fF, which puts the sample near 0.71 ns, in the middle of the low half of SOUT in all three modes.
