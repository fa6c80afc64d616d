# Loop: the ring ran slow inside the whole loop

The presets put the free-running ring on its LDO at 699.7 MHz (VREFC code 21, VC1 1.043 V, band 7) in a deck that holds the bias, DAC, LDO, ring, band bank and level shifter. In the whole loop with the same codes and the same VC1, the output ran at 548 MHz and no reference period held seven cycles (five and six alternated).

At the start of the whole-loop run VREFC is 1.151 V and VREG 1.218 V, as in the preset deck. Within 6 to 12 ns VREFC has fallen to 1.132 V and VREG to 1.135 V, and by 30 ns VREG is 1.092 V. VC1 and PRE1 stay where they were set. The drop is the same with injection off and with the three accumulators and their pulse generator removed, and .nodeset values taken from the preset deck's operating point do not change it. In the preset deck VREG instead stays near 1.21 V for 100 ns and drifts down by about 25 mV over 600 ns.

The cause is not found yet. In the whole loop the DAC's ladder output stays at 1.150 V while its buffered output VREFC falls to 1.132 V, so the buffer is pulled 18 mV off its input. The LDO's gate node falls from 1.50 V to 1.42 V over the same 10 ns, so the pass device is driven harder while VREG falls, although the ring's own supply current falls from 234 uA to 198 uA (measured through a 0 V source in series with the ring's VREG pin). The pass device therefore delivers more current than the ring takes while VREG still falls, which is not explained yet. The DAC buffer (5T follower with a 4 uA tail) drives the 2 pF gate of the LDO's main pair, so a disturbance at the LDO's gate node can pull VREFC, and the LDO's gate network settles with a time constant near 80 ns. The cause is the starting point. The whole loop's DC point holds the ring nodes still, where the ring draws almost nothing, so the pass device starts nearly off. Its gate and the gate network then need far longer than the run to reach the running ring's 240 uA, and the 20 pF decoupling supplies the difference while VREG sags. The preset deck starts the same way but is measured only after 50 ns, and its source-stepped DC point left the gate network nearer its running state.

Fix: the loop bench runs the bias, DAC, LDO and ring free for 100 ns at the preset codes, reads every node of the bias, DAC and LDO at the end, and starts the whole loop with those values as initial conditions. The whole transistor loop then holds seven cycles in every period at 698.7 MHz (loop bench, tt).

A first whole-loop run also took 45 CPU minutes because the operating point failed with gmin stepping switched off and ngspice fell back to a transient operating point. Gmin stepping is now off only in the delay-line deck, and the whole loop's operating point converges in about 8 s.
