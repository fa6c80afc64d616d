# ldo: fixed gate impedance could not hold 20 MHz over the load range

With a fixed 10 kohm series RC on the pass gate, the closed-loop bandwidth from VC1 to VREG ran from 4.5 MHz at 0.05 mA to 45 MHz at 0.5 mA (tt), because the pass transconductance changes about ten times over the load range. Raising the resistor to reach 20 MHz at light load would have put the gate pole below the crossover at full load. The resistor was replaced by a 1/20 replica of the pass device, closed into a diode through a 2 pF capacitor, so the gate impedance above a few MHz follows 20/gm of the pass device. The closed-loop bandwidth is now 13, 59 and 76 MHz at 0.05, 0.25 and 0.5 mA, with at most 2.6 dB of peaking. The light-load end is still below 20 MHz.

The replica drain first returned to VREG through 20 kohm. At 0.5 mA that pushed the drain to 1.68 V and the replica into triode, so the return now goes to VSS through 40 kohm.
