# vcdl: PMOS and NMOS starving currents did not match across corners

The PMOS starving current was copied from the NMOS diode through a second mirror, and the ratio between the two sides moved by about 10% between tt and ss because the devices ran at different drain voltages and in weak inversion at the long-delay codes. With an inversion only every three or four cells, a group of three cells widened the pulse by about 350 ps at ss and the line swallowed pulses at ss and ff. PBIAS now comes from a quarter-size replica of the cell with both switches on, and an inverter follows every cell, so a rise/fall error cancels over the next cell and never adds up.
