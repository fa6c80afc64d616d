# noise: kick phases bunched and moved the ISF's mean

The first kick runs placed one-sign kicks of 1 to 4 fC on N1 at a fixed step of a little over six ring periods, with the period taken from a short run of the free ring just before (tt, band 7). The phases did not step evenly through the period (gaps of 12 to 75 ps against 48 ps at 2 fC), and the mean of the ISF came out at 34, 65 and 118 s/C for kicks of 1, 2 and 4 fC while its rms stayed near 1410 s/C. The unkicked ring's period drifts from 1426.1 to 1424.4 ps over a 400 ns run as its slow nodes settle, so a step taken from one short run laps the period more than once. Each kick also moves the ring, so one-sign kicks crowd where the ISF is positive, and the mean follows the crowding.

The bench now runs the ring once without kicks and places every kick inside its own period of that run, a positive and a negative kick of equal charge at each of 24 phases. Each shift is read against the same edges of the unkicked run, so the drift drops out, and half the difference of a pair is taken, so the ring's even-order response cancels. The phases now step by 58 to 61 ps against 59 ps (tt). Between kicks of 1, 2 and 4 fC the ISF now gives an rms of 1448, 1446 and 1443 s/C, a mean of -155, -157 and -155 s/C and a phase-noise flicker corner of 750 kHz in each (tt).
