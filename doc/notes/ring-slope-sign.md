# Ring: slope control with the wrong sign for ACC3

The slope controller of the ring first moved delta down as VC3 rose (-18.8 ps/V at tt on bench slope), as the first ring's control had. ACC3 lowers VC3 when DER3 is 1, that is when x3 = 2dT + delta - u is positive, so a falling delta against VC3 gives the slope loop positive feedback. The model bench at tt found no slope ratio at 500 and 600 MHz for this reason (delta falling with VC3 by 11.9 and 10.2 ps/V).

VC3 and the VDD/2 reference were swapped on the controller's input pair. Bench slope at tt (schematic) then gave the zero at VC3 = 0.853 V, a span of 6.5 ps over 0.5 to 1.3 V and +13.9 ps/V at the zero.
