# Loop: realignment read 0.14 after the reference step at ss

The first transistor run with the logic in it at ss (schematic, +100 ps reference step at the fifth reference edge) gave a realignment fraction of 0.14 after the step and an integrated normalised error of 0.35, where a loop that removes a fraction beta of the error at every injection gives about (1 - beta)/beta.

Two things were wrong in the reading. The output delay was taken on the CLK_OUT edge nearest the mean output phase, which at ss lies 30 ps before the reference edge. That edge precedes the injection of its own period, so the step appeared in full and the injection's correction only one period later. The run also started with the ring at an arbitrary phase, half a period from lock at worst, so before the step the output delay still rose by 34 and 16 ps a period, which the step response took as a correction.

The output delay is now taken on the first edge at the mean output phase that follows the injection pulse. Each run is preceded by a 6 ns run of the same deck that finds the free-running ring's edges and the first pulse, and every reference edge is then delayed so that the first injection finds the ring at PULSE to E0 of the presets. At ss the first delay still lay 52 ps from the one before the step, and the delays before the step moved by 12 and 7 ps a period. The first injection after the step removed 0.36 of it and the integrated error was 1.40 (first transistor run, ss, schematic, with the presets of the earlier sign-off run).
