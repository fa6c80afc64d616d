# ldo: slow VC1 response cost phase margin at ss

This is the second attempt on the phase-margin row. The first is in the note on the ACC1 capacitor (Model: phase margin at ss, 700 MHz, and the ACC1 capacitor).

The model bench at ss (schematic) fitted the VC1-to-VREG step under the running ring with a time constant of 67.6 ns and a delay of 16.2 ns, and the frequency loop had 51.9 degrees of phase margin at 700 MHz against the specification's 55. An AC analysis of the regulator alone, loaded by a resistor that draws the ring's mean current at 2.5 times its large-signal conductance (ss, 700 MHz operating point), put the regulator's loop crossover at 1.04 MHz. C1 (4 pF) bypasses the main pair's source resistor (67 kohm) only from 0.6 MHz, and the pair reaches its full gm near 5 MHz. Above a few MHz the loop gain is 20 gm / (s COUT) with 150 pF on VREG, and the crossover stays near 1 MHz. The step had reached only 0.082 of its 0.123 final gain at the end of the 200 ns record, and the model fitted that unsettled shape.

C1 alone was tried first (16 pF, with C2 at 2 pF). The step then settled inside the record, but its fit (64.7 ns, 21.2 ns) gave 52.0 degrees at ss, 700 MHz, on the same presets, because the old fit had been normalised to an unsettled value. The kept change doubles the tail current of both pairs (24 and 3 uA) and halves R1 and R2, so I x R stays 0.8 V and the resistor ratio stays 8. C1 and C2 stay at 16 and 2 pF. The mirror was widened from 24 to 48 um, because at twice the current the output conductance of P2 rose fourfold with the 24 um mirror and the DC loop gain fell by 5.6 dB. A 1/30 replica on the gate was tried on top (22.8 ns, 63.9 degrees at ss, 700 MHz) and dropped, because the supply bench then read 9.89 mV/V at ss.

The following table gives the regulator's figures after the change. The tt and ss figures come from whole model bench runs. At ff the step comes from the model bench's own LDO measurement on the block measurements of the last ff model bench run, with the phase margin and bandwidth from the model on those measurements.

| figure | tt | ss | ff | limit | bench | source |
|---|---|---|---|---|---|---|
| VC1 step time constant, before | 62.0 ns | 67.6 ns | 62.0 ns | | model | schematic |
| VC1 step time constant, after | 20.9 ns | 29.6 ns | 19.2 ns | | model (LDO part at ff) | schematic |
| VC1 step delay, before | 11.2 ns | 16.2 ns | 8.7 ns | | model | schematic |
| VC1 step delay, after | 15.0 ns | 17.5 ns | 11.2 ns | | model (LDO part at ff) | schematic |
| phase margin, 500 / 600 / 700 MHz, before | 65.7 / 62.2 / 58.4 deg | 64.1 / 58.5 / 51.9 deg | 59.2 / 59.2 / 60.2 deg | at least 55 deg | model | model |
| phase margin, 500 / 600 / 700 MHz, after | 76.5 / 74.5 / 72.1 deg | 74.4 / 71.7 / 67.5 deg | 70.5 / 70.5 / 71.1 deg | at least 55 deg | model (LDO part at ff) | model |
| frequency-loop bandwidth, 500 / 600 / 700 MHz, after | 0.65 / 0.78 / 0.92 MHz | 0.65 / 0.75 / 0.87 MHz | 1.08 / 1.08 / 1.03 MHz | 0.5 to 2 MHz | model (LDO part at ff) | model |
| VREG ripple at 100 MHz, injected ring / 50 mV on VDD | 0.202 / 0.184 mV | 0.164 / 0.138 mV | 0.228 / 0.204 mV | at most 0.4 mV | ldo_ripple | schematic |
| VREG line sensitivity | 4.00 mV/V | 8.61 mV/V | 4.38 mV/V | at most 10 mV/V | supply | schematic |

With the same block measurements, exchanging only the regulator's response moves the ss margin at 700 MHz by 9.9 degrees on the measurements of the earlier run and by 8.8 degrees on those of the new run. The other block measurements of the new ss run differ as well (at 700 MHz the VREFC code is 24 instead of 21, and the fine gain under the running ring is 0.158 instead of 0.172 of VC1), and with them the bandwidth at 700 MHz is 0.87 MHz instead of 1.05 MHz. The lock times of the new ss run were 50.7, 50.7 and 78.5 us at 500, 600 and 700 MHz, so the ss cold start at 600 MHz now locks within its first attempt (175.6 us before). The new tt run locked in 61.2, 74.6 and 60.3 us, and its phase-offset loop sits 14.2 times below the frequency loop at 500 MHz (16.0 before). The DC fine ratio is 0.1243 at tt and 0.1236 at ss. A DC sweep of the regulator into a resistor gives an incremental fine gain at VC1 = 0.5 V of 1.04 times 1/8 at tt and 1.08 at ff (1.01 and 1.03 before), because the fine pair's source sits lower at twice the current. The OTA draws 27 uA more from VDD, and C1 and C2 add 13.5 pF of MIM.
