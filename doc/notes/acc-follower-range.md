# acc: dummy-node follower range and coupling

A five-transistor follower with a standard PMOS mirror load lost its input pair to triode above VC 1.2 V (VD 143 mV below VC at 1.4 V, tt). The load was changed to pfet_01v8_lvt and the input pair to nfet_01v8_lvt in weak inversion, which holds VD within 7 mV of VC from 0.5 to 1.4 V at x1 (14 mV at 0.4 V).

A wide input pair (w 8, l 2) then coupled every VD disturbance into VC through its gate-source capacitance, and VC kept drifting for tens of nanoseconds after each x8 pulse. The pair was reduced to w 2, l 0.5.
