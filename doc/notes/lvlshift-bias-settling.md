# Level shifter bias settling

The first level shifter used a feedback resistor of about 590 kohm (res_xhigh_po, w 0.35 um, l 80 um) across the self-biased input inverter. With the 32 fF coupling capacitor this gave a bias time constant near 15 ns, and the SOUT duty cycle in the buffer testbench was still drifting (51.8 % at 30 ns, 50.6 % at 60 ns) after the ring had started. The resistor was shortened to l 34 um (about 250 kohm). The bias now settles in about 10 ns, and the ripple that the resistor couples back onto the inverter input stays near 70 mV peak to peak, which is symmetric and does not move the duty cycle.
