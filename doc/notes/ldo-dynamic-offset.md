# LDO: VREG rises when the ring runs

With the ring replaced by its mean current (249 uA) the LDO put VREG within a millivolt of the DC target at VREFC code 29. With the transistor ring running at the same settings VREG sat 52 mV higher (1.267 V instead of 1.215 V), and the ring ran at 761 MHz instead of 700 MHz. The ring draws its current in sharp edges at five times the ring frequency, faster than the OTA and the gate network can follow, and the pass device's gate settles off its DC point.

The loop bench no longer takes the VREFC code from a DC sweep alone. It measures the frequency of the free-running transistor ring on its LDO at the DC code, converts the error to volts through the ring's own K_T, and moves the code by that amount before the VC1 secant steps. The logic's frequency search counts the running ring, so the offset is calibrated out in the product. The offset itself stays open against the LDO: it uses about a third of the fine range of VC1 at one corner and is not yet measured at ss or ff.
