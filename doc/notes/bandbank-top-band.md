# bandbank: fastest band short of the drawn-ring margin at ss

The bands bench at ss gave the fastest band (code 0) at 1182 MHz at VREG 1.45 V, against the 1260 MHz that the schematic needs so that a drawn ring at 0.6 of its speed still reaches 721 MHz with 5 % margin. At code 0 every bank switch is off, and each capacitor still loads its ring node through the drain junction and overlap of its switch, about 6 fF of the 35 fF on each node. The ring stages are fixed by the drawn ring, so the off-state load of the bank was reduced instead.

The first attempt halved the switch widths (0.42, 0.5, 1 and 2 um for 1, 2, 4 and 8 units) and gave 1273 MHz at ss. Once the reference voltages came from the bandgap, the same bank gave 1235 MHz, because the new regulator moves the three VREG points of the bench and with them the interpolation at 1.45 V. The second attempt narrowed the switches again (0.42, 0.42, 0.5 and 1 um). Ron x C of the MSB is now about 60 ps, under 5 % of the slowest period at ss, and the slowest band does not move because every switch is on there. The bands bench now gives 1284 MHz at VREG 1.45 V at ss, and the coverage still reaches down to 246 MHz at ss and 445 MHz at ff (schematic).
