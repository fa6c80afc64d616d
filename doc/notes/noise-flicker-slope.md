# noise: the kit's flicker is steeper than 1/f

The first reader fitted the noise current at each frozen bias point of the ring as a white floor plus a 1/f term between 1 kHz and 100 MHz. At the points where the nfet_01v8_lvt of the driving stage conducts, the fit missed the .noise spectrum by more than a factor of 2 and the bench stopped (tt, band 7). The kit's flicker there falls by a factor of 15.8 a decade, as f^-1.2, and reaches the white floor of 3e-23 A^2/Hz only near 10 MHz.

The reader now takes the white floor from the generators other than flicker between 1 MHz and 1 GHz, where it is flat within 2.2 %, and takes each device's flicker separately from ngspice's per-device output. Because the model reads flicker as F/f, F is matched as the geometric mean of density times frequency over 10 kHz to 50 MHz, the band that the jitter is integrated on. The flicker is then read low by up to 2.4 times at 10 kHz and high by up to 2.4 times at 50 MHz.
