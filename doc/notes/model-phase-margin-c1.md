# Model: phase margin at ss, 700 MHz, and the ACC1 capacitor

With every injected run on the right lock point, the model bench (signoff sim, schematic) gave the frequency loop 0.71 to 1.01 MHz and 51.9 to 64.1 degrees at ss, so the phase margin at 700 MHz (51.9 degrees at 1.01 MHz) misses the specification's 55. At tt the least margin is 58.4 degrees and at ff 59.2. The margin falls by about 8.5 degrees from 1.0 to 1.23 MHz at ss, 700 MHz, because the regulator's response (67.6 ns at ss) and the loop latency add lag near the crossover.

First attempt: ACC1's capacitor from 44 to 52 pF (a step 1/1.18 of the present one), tried on the model with the bench's own ss measurements. The margin at ss, 700 MHz rose to 57.2 degrees at 0.86 MHz, every mode at every corner stayed inside 0.5 to 2 MHz (least 0.61 MHz at ss, 500 MHz), but the cold start at ss, 600 MHz (RTL in Icarus around the model) failed: injection was enabled with the ring 0.78 % fast after the VREFC search (one VREFC code is 1.3 % of the ring frequency at ss), each attempt lost lock, and CAL_FAIL rose after the third. With 44 pF the same start needed a second attempt and locked at 175.6 us. The capacitor stays at 44 pF and the row stays open; a finer coarse step (VREFC) or a wider capture in the acquisition gear must come first.
