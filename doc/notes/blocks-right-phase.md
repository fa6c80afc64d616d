# Block measurements: the lock point taken for the right phase

The injected ring has two stable points half a ring period apart. The block measurements first took a run as locked in the right phase when E0 came more than 0.3 ring periods after PULSE. With the ring's present injection gate, E0 follows PULSE by 0.58 to 0.86 ring periods in the right phase and by 0.11 to 0.48 in the other (bench polsense and the ring's own runs, schematic). The model bench at tt then took the 700 MHz presets at 0.31 ring periods (445 ps) and at ss at 0.48 (684 ps), both in the wrong phase, where the slope shift hardly moves with VC3 (1.0 ps/V at tt and -0.26 ps/V at ss against +13.9 and +17.9 ps/V on bench slope), and the model found the slope loop without a working sign at ss.

The threshold is now half a ring period. Where neither starting state reaches it, the later lock point is kept, and the bench prints a note that names the mode and the run.
