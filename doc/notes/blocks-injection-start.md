# Block measurements: the injected ring can lock on its second stable point

The first beta run at 500 MHz (tt) started the ring in the state that the slope run had chosen, but the ring locked with E0 about 60 ps after PULSE instead of half a ring period, and the phase of pulse 17 could not be measured. With VC3 at its balance point instead of the bottom of the ramp, the first pulse met the free ring near the border between the two stable points of the N1-N2 switch.

Every injected run of the model bench now checks the lock point from its own edges (E0 more than 0.3 ring periods after PULSE, median from the third pulse on) and repeats the run from the flipped starting state when it fails. The beta run and its run without steps use the same state.
