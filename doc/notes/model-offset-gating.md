# Model: offset loop too close to the frequency loop at N = 5

With M2 = 16 (the register reset value) and the first pump's step, the ratio of the frequency-loop to the offset-loop bandwidth on the coupled loops is 9.7, 15.5 and 21.1 at N = 5, 6 and 7 (model, tt typed set), so N = 5 misses the ratio of 10. The delay line is steeper at the long code used at 500 MHz (1.73 ns/V at code 7 against 1.16 ns/V at code 3), so the offset loop is fastest there. With the frequency step cut to 40 uV for 1 MHz, the least M2 that gives a ratio of at least 15 is 52, 32 and 24 at N = 5, 6 and 7, so M2 must be set near 52 (the register holds up to 255).
