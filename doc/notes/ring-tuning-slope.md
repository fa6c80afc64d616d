# Ring tuning slope and band range

The first ring (pfet_01v8_lvt w=2 l=0.35, NMOS w=1) ran 2.0 to 2.1 times faster at VREG 1.45 V than at 1.00 V, with lvt NMOS as well as with a standard one. Adding fixed capacitance did not flatten it, because the ratio is set by the drive current against VREG, not by the load. The schematic therefore keeps a ratio of about 2.2 over the window (K_T about 2480 ps/V at 700 MHz), and the band plan uses it: every band spans far more than the ±20 % that was aimed for, and adjacent bands overlap by most of a band.

The range of the bank is limited by the ring's own capacitance. With NMOS at l=0.3 the intrinsic node capacitance was about 60 % of the total at 700 MHz, so a bank large enough to reach 441 MHz at ff could not be carried at 700 MHz at the mid band. The NMOS length was cut to 0.2 um, which gives about 20 % more drive per femtofarad, and the bank unit was raised to 3.6 fF, which moves 700 MHz at band 7 to VREG 1.21 V.
