# Block measurements: the wrong lock point draws the ring from more than half a period

The injected runs of the model bench (clean-clone sign-off run, schematic) locked with E0 0.31 ring periods after PULSE at tt, 700 MHz, and 0.28 at ss, 500 MHz, from both starting states of the ring, so their slope, realignment and lock-range inputs came from the lock point that the polarity sampler rejects. The flipped start was meant to meet the ring half a period away, but the two starts met the first pulse 0.17 and 0.53 ring periods before E0 (tt, 700 MHz), and both went to 0.33 within three pulses; a run of the injection bench's own deck at the same band and VREG met it at 0.97 and went to 0.77. Tolerances, time step, the models' include, the loads on SOUT, PULSE and CLK_OUT were each changed in turn and moved nothing. The wrong point draws the ring from about 0.0 to 0.6 ring periods there: its basin is wider than half a period, so neither a flipped start nor a reference moved by half a period is sure to land right.

Fix: each injected run first runs its deck up to the first pulse (Blocks.start_delay), finds the free ring's SOUT edges and the pulse, and moves every reference edge so that the first pulse comes 0.75 ring periods before a free edge, as the loop bench already did for its transistor runs. Where the ring still locks on the wrong point, the run is repeated with the reference moved by half a ring period. Runs of the slope part at tt 700 MHz and ss 500 MHz (build/phase, schematic) then locked at 0.75 and 0.73 ring periods (1067 and 1464 ps) with slope gains of 8.6 and 11.4 ps/V and balance points 0.80 and 0.84 V; at ff 500 MHz the first start went to the wrong point (0.09) and the half-period retry to the right one (0.57).

The logic meets the same basin when it retries after a wrong polarity (DR-12): a retry that re-enables injection at an arbitrary ring phase lands right with a probability of about 0.4 at tt, 700 MHz. The transistor run started in the opposite phase stays open.
