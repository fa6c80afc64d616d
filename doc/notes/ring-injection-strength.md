# Injection switch strength

With the injection switch at w=2 um the realignment fraction was 0.79 for an early ring and 0.89 for a late ring at 100 ps phase error, above the 0.3 to 0.7 window. The switch was reduced to w=0.8 um, which gives 0.36 and 0.61 with the final band bank. The two directions are not equal at this error, because the correction is not linear over 100 ps (7 % of a period), so both must be checked after any change of the switch or the gate driver.

The switch between N1 and N2 has two stable points per ring period, one at each crossing of the two nodes. The injection bench selects the point at which N1 rises, and the tap delay is given for that point only.

At the stable point the slope control moves the ring edge by only about 3 ps over VC3 0.4 to 1.4 V, because the nodes are already crossing when the switch turns on. With the ring 100 ps early the same VC3 change moves the edge by about 23 ps, so the control acts mainly through the strength of the correction.
