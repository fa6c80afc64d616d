# acc: make-before-break drivers and replica rails on both pairs

Second attempt at the up and down mismatch and the parasitic residual. Each switch gate swung from the far rail to a replica level (0.35 V margin for the down pair, 0.25 V for the up pair), and every gate driver turned its switch on at once and off about 50 ps late. The departing switch then held the current until the arriving one carried it, and the same driver on both switches of a pair makes the delay cancel between the two ends of a pulse. The x8 gear was a second slice of seven times the switches, enabled by GEAR.

The down pair worked. Bench acc at tt gave 0.92 to 0.95 fC a tracking pulse with a residual of 4 to 7 % of a step. The up pair did not. The NMOS that pulls a PMOS gate to its replica level has its source at 0.88 V and little overdrive, so the PMOS gates fell 150 ps late and were kicked to 2.17 V by the first stage. The up steps were 1.15 to 1.25 fC with a residual of 37 %. The gear slice dumped about 50 fC of gate charge into each replica rail at every edge, the rails did not recover within a period, and the x8 steps collapsed to a gear ratio of 1.2 to 3.4. The design was not kept.
