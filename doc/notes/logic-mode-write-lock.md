# logic: LOCK outlived a mode write by two periods

In the mode change case of the logic bench (model at tt, 700 to 500 MHz while locked), LOCK was still high in the period after the write, with the delay line at 0.71 of the new 2T. The mode register changed at the clock edge that took the write, but its restart strobe was a register of its own, so the sequencer cleared LOCK one edge later and the output register held it for one more.

The mode strobe is now decoded from the register port in the same cycle as the write, so the register, the restart and LOCK change at the same clock edge.
