# ldo: VREG ripple from a 100 MHz VDD disturbance is over budget

The ripple bench (tt, both copies with the ring at band code 8, injection on, VREFC at code 32) gave 3.65 mV of 100 MHz ripple on VREG with a 50 mV amplitude disturbance on VDD behind 1 ohm, against 0.4 mV allowed. The ring alone gave 0.46 mV. At 100 MHz the loop gain is below one, so the ripple is set by how well the pass gate follows VDD and by the output conductance of the pass device, both working into the 80 ohm of the 20 pF decoupling. The gate follows VDD only by about 60 % there, because the 40 kohm replica return and the drain overlap capacitance of the OTA input devices tie it to ground. A gate-to-VDD capacitor large enough to fix the tracking would drop the gate pole below the loop crossover. The fix is given in the note on VREG ripple at 100 MHz.
