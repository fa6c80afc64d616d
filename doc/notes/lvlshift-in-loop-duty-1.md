# In-loop duty cycle, attempt 1: short bias resistor on the first stage

The loop bench at ss printed a CLK_OUT duty cycle of 44.95 to 53.78 % in its second transistor run (schematic), below the 45 % of duty_in_loop_low, and 45.25 to 52.26 % at tt. The second run was repeated with N5 and the level shifter's internal nodes saved. Every cycle away from the reference edge holds 50.2 % at N5 and 48.2 to 51.3 % at CLK_OUT, while the one cycle in seven that carries the injection holds 45.4 to 56.2 % at N5 and 45.0 to 54.4 % at CLK_OUT. The ring runs at about 1400 ps a cycle against 1428.6 ps, because VREG sits 8 to 11 mV above the point where the block measurements trimmed 700 MHz (1.226 V against 1.215 V at ss, 1.232 V against 1.223 V at tt), and at ss it still rises by about 0.6 mV every reference period. Each injection therefore moves the ring by up to 200 ps, and almost all of that lands in the high phase of one output cycle. The level shifter and output buffer pass about 0.9 of that excursion and add a static offset of -1.2 % at ss, +0.1 % at tt and +0.5 % at ff (short injected bench, ring trimmed to 700 MHz).

The first attempt shortened the first stage's bias resistor from l 34 um to 3 um (22 kohm, time constant near 0.8 ns), so that each input level droops toward the trip point and a stretched phase is partly restored, and widened XP1 to 3.5 um to take back most of the 1.4 % that the short resistor added to the duty cycle. On the short bench with the ring 1.5 % fast the spread of CLK_OUT fell from 48.18 to 53.16 % to 48.64 to 52.49 % at ss and from 49.17 to 53.95 % to 50.13 to 53.72 % at tt. The loop bench printed 47.00 to 53.38 % at ss and 47.60 to 54.35 % at tt, and the buffer bench 48.33 to 52.14 % over 36 mismatch samples at ss, tt and ff.

The attempt was not kept. The short resistor couples the full swing of the first stage's output back onto N5 through the coupling capacitor, and the ring needed 10 mV more VREG for 700 MHz at tt (1.234 V against 1.223 V). The block measurements at tt then found the slope balance at VC3 0.41 V instead of 0.80 V, the least realignment fraction at ss fell from 0.24 to 0.07, and the slope bench at tt stopped with "the ring locks with E0 next to PULSE from both starts".
