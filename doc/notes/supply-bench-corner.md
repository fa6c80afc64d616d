# Supply bench: the step follows the corner's supply

Bench supply first stepped VDD from 1.71 to 1.89 V at every corner, so it never read the corner's own supply, and the sign-off run refused the row vreg_line (the deck never used {vdd}). The step now runs from 50 mV below to 50 mV above the corner's VDD. On the schematic (signoff sim, bench supply) the line sensitivity is 5.27 mV/V at tt, 9.86 mV/V at ss (1.66 to 1.76 V, where the regulator has the least headroom) and 4.56 mV/V at ff, against at most 10 mV/V.
