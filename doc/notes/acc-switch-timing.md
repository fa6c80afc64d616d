# acc: charge per pulse set by the departing switch

The first pump moved 0.78 to 1.07 fC per 300 ps pulse at tt instead of 0.89 fC (2.95 uA times 300 ps), and the charge at 300 ps and 600 ps did not extrapolate through zero (residual 15 to 25 % of a step). The steering node (SNKD or SRCU) carries about 10 fF and only 3 uA, so it cannot follow the gate crossover. Current leaves the old path when the departing switch's gate passes its threshold, and that instant, not the crossing of the two select signals, sets the edges of the charge window. The departing gate at the start of a pulse comes through the pass gate and at the end through the inverter, so the two delays differ by 30 to 60 ps. The NMOS threshold also moves with VC, because SNKD follows VC in triode and sits at VDD minus Vgs when the switch saturates, which makes the down step grow with VC (0.73 fC at 0.5 V, 1.07 fC at 1.3 V).

Weak cross-coupled keepers on the select pairs slowed the departing edges to about 100 ps and were removed. That was not enough.

Open fix: drive each switch pair from reduced gate levels (a local rail near 0.95 V for the NMOS pair and near VDD minus 1.2 V for the PMOS pair, both from replica diodes), so the switches stay saturated over the whole VC range. The steering node then no longer depends on VC or VD, and both departing thresholds sit at the same point of their falling or rising edges.

This fix was tried in three forms, recorded in the notes acc: reduced gate swing left the off switches conducting, acc: make-before-break drivers and replica rails on both pairs, and acc: replica-level drive on the down pair alone. None is kept yet.
