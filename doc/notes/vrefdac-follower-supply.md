# vrefdac: the 5T follower moved VREFC with VDD

Once the taps came from the bandgap, the ladder output L5 moved by 0.3 mV/V, but VREFC after the five-transistor follower moved by 30 mV/V (DC sweep of VDD from 1.71 to 1.89 V, tt, code 32). The follower's output device sees the whole supply change across its drain while the diode side does not, so the mirror current and with it the offset follow VDD. The buffer is now two stages: the amplifier's two drains both sit one PMOS gate drop below VDD, and a PMOS common-source stage with Miller compensation drives the output. VREFC moves by 0.9 mV/V at tt, 0.95 mV/V at ss and 1.7 mV/V at ff (same sweep).
