# Loop: the ring runs slow inside the whole loop

The presets put the free-running ring on its LDO at 699.7 MHz (VREFC code 21, VC1 1.043 V, band 7) in a deck that holds the bias, DAC, LDO, ring, band bank and level shifter. In the whole loop with the same codes and the same VC1, the output runs at 548 MHz and no reference period holds seven cycles (five or six alternate).

At the start of the whole-loop run VREFC is 1.151 V and VREG 1.218 V, as in the preset deck. Within 6 to 12 ns VREFC has fallen to 1.132 V and VREG to 1.135 V, and by 30 ns VREG is 1.092 V. VC1 and PRE1 stay where they were set. The drop is the same with injection off and with the three accumulators and their pulse generator removed, and .nodeset values taken from the preset deck's operating point do not change it. In the preset deck VREG instead stays near 1.21 V for 100 ns and drifts down by about 25 mV over 600 ns.

The cause is not found yet. In the whole loop the DAC's ladder output stays at 1.150 V while its buffered output VREFC falls to 1.132 V, so the buffer is pulled 18 mV off its input. The LDO's gate node falls from 1.50 V to 1.42 V over the same 10 ns, so the pass device is driven harder while VREG falls, although the ring's own supply current falls from 234 uA to 198 uA (measured through a 0 V source in series with the ring's VREG pin). The pass device therefore delivers more current than the ring takes while VREG still falls, which is not explained yet. The DAC buffer (5T follower with a 4 uA tail) drives the 2 pF gate of the LDO's main pair, so a disturbance at the LDO's gate node can pull VREFC, and the LDO's gate network settles with a time constant near 80 ns. The next step is to record the pass device's drain current and the LDO's internal nodes in both decks side by side. Until then lock_typical and power stay open.

A first whole-loop run also took 45 CPU minutes because the operating point failed with gmin stepping switched off and ngspice fell back to a transient operating point. Gmin stepping is now off only in the delay-line deck, and the whole loop's operating point converges in about 8 s.
