# vrefdac: the buffer left its range at the top codes at ss

At ss (125 C) with VDD at 1.71 V, code 63 gave VREFC 37 mV above the ladder output and DNL reached +0.96 LSB (DC sweep of all 64 codes). The amplifier's mirror diode, w 2 l 8, needed 0.79 V of gate drop, which left the input pair's drain at 0.92 V against a source at 0.87 V. The mirror devices of the buffer and of the string amplifier were widened to w 8 l 2. VREFC now runs from 0.999 to 1.454 V at tt, 1.003 to 1.459 V at ss and 0.989 to 1.440 V at ff, with DNL from -0.29 to +0.45 LSB.
