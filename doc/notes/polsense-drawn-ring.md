# polsense: the bench lost its way on the drawn ring at ss

In the clean-clone sign-off run of the drawn ring, bench polsense stopped at ss before any row was measured: the first trim of the 500 MHz mode started at band 15, where the extracted ring at VREG 1.15 V runs at about 270 MHz, so seven rising edges did not fit into the 30 ns trim run and the bench reported that the ring did not oscillate. With a 40 ns trim run, the 600 MHz mode then reached only 599.7 MHz at the 1.6 V clamp in band 11 and stopped as unconverged, and at 700 MHz the two lock points put E0 0.90 and 0.51 ring periods after PULSE, so the fixed split at half a period named both of them right.

Fix, all in the bench: 40 ns trim runs, a trim that ends on a VREG clamp moves the band as one outside 1.10 to 1.35 V does, and of two lock points over 0.2 ring periods apart the one with the later E0 is taken as the right one, with two more reference shifts (three and five eighths of a ring period) to find both. A first try that started each mode at the drawn ring's own band at tt (11, 8 and 5) found only the right lock point in the 600 MHz mode at tt and was not kept. Bench polsense on the extracted ring then gave POL 1 and 0 in the right and wrong phases in every mode, with sampling margins of 186 ps at tt, 257 ps at ss and 136 ps at ff.
