# ldo: VREG ripple at 100 MHz

With the new reference in place the ripple bench (tt) gave 0.61 mV from the injected ring and 3.03 mV from 50 mV on VDD, against 0.4 mV for each. The changes below were each measured on the same bench.

1. 80 pF of MOS decoupling (nfet_01v8, 24 of w 20 l 20) was placed on VREG under the 20 pF MIM, which brings the impedance at 100 MHz from 80 to 16 ohm. Ring 0.23 mV, VDD 0.76 mV at tt.
2. A 1 pF MIM from the pass gate to VDD, so the gate follows VDD at 100 MHz instead of being tied to ground by the OTA's drain capacitance. VDD 0.43 mV at tt. The gate then follows VDD within 4 mV of 50 mV.
3. An RC filter (50 kohm, 2 pF MOS) at the DAC output. The buffer's output stage pulls from VDD, so VREFC carried 3.7 mV of the disturbance into the LDO pair. Ring 0.26 mV, VDD 0.22 mV at tt.
4. At ff the ring gave 0.457 mV, so the MOS decoupling was raised to 133 pF (40 units), which no longer fits under the MIM alone. Ring 0.377 mV, VDD 0.279 mV at ff.

The extra capacitance slows the small-signal response from VC1 to VREG (80 mV step on VC1, running ring, tt) to a rise with a time constant of about 27 ns, without overshoot, where it settled within 10 ns before.
