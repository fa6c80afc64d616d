# Loop: CPU time of the whole transistor run

The whole loop on transistors (about 800 MOSFETs, 4375 circuit equations) was first run with reltol 1e-5, chgtol 1e-18 and the default solver. Thirty reference periods had not finished after nine CPU minutes. A 12 ns run with reltol 1e-4 and chgtol 1e-16 took 505 time points a nanosecond, an average step of 2 ps against the 14.3 ps limit, and 13.8 CPU seconds a nanosecond with KLU. A 250-period run (2.5 us) would take close to ten hours.

Two causes were found. The charge tolerance of 1e-16 C forced the step down on every small node at every edge, and leaving chgtol at its default cut the time points of a 6 ns run from 2389 to 694 and the CPU time from 81 s to 35 s. The sparse solver spent as long in its matrix load and factor as the devices did, and KLU halved the rest. The charge per accumulator pulse is not set by chgtol: the pump is a steered current into 10 pF, whose node charge (10 pC) makes the relative limit, 1 fC, the binding one.

Even so, 250 periods cost several CPU hours at a corner. The loop bench therefore uses the two-run method of the specification: twelve reference periods on transistors started in lock, which show the count and the sign of every correction, and a 250-period settling run of a behavioural loop fitted to that corner's transistor benches.
