# vcdl: a false operating point of the bias chain at a code change

With the bias resistors still in xhigh_po, the supply bench (tt, VC2 0.9 V) gave 1.89 ns at both code 0 and code 1, 3.96 ns at code 4 against 3.16 ns at code 5, and 1.88 ns for code 6 at VDD + 50 mV where 3.36 ns was expected. Each run starts from a fresh operating point with gmin stepping off, and some of them landed on the false point of the xhigh_po resistors (see the note on a false DC operating point of the delay line), where they carry far too much current. The fixed and VC2 resistor chains are now res_high_po of the same values, and the delay rises monotonically with the code (2.27 to 3.50 ns at VC2 0.9 V, tt).
