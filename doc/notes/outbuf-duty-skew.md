# Output buffer duty skew at the slow corner

The first output stage had a p:n width ratio of 2.5 (25 um over 10 um). Into 150 fF of route and the clkbuf_16 input its rising edge was slower than its falling edge, and the duty cycle at CLK_OUT fell 1.0 % below that of SOUT at ss (125 C, 1.71 V) and 0.5 % at tt. The output PMOS was widened to 30 um (p:n 3), which raised the output duty cycle by about 0.6 % at every corner and centred the ss result. Widening the PMOS of the first three stages instead moved the duty cycle the wrong way, because it speeds the internal rising edges that end each output high phase.
