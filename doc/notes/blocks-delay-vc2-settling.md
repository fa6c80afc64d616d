# Block measurements: the delay line's bias follows VC2 in tens of nanoseconds

To save runs, the delay table was first taken with VC2 stepped once per input edge, 4.5 ns before each edge, in one run a code. At code 3 (tt) the delays read 3.470, 3.369, 3.142, 2.927 and 2.727 ns at VC2 0.5 to 1.3 V, against 3.472, 3.170, 2.935, 2.739 and 2.589 ns with VC2 set by alter before each run. Every point after the first lagged its own VC2 by up to 200 ps, because the line's bias network settles in tens of nanoseconds after a step of VC2.

VC2 is now set by alter before each run. The second rising edge is measured, 11 ns into the run, because the first reads 5 to 9 ps short of the settled delay and the second 2 to 3 ps. The VC2 grid was cut to 0.5, 0.9 and 1.3 V to hold the part near two CPU minutes.
