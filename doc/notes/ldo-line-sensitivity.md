# ldo: the regulator's offset followed VDD

With VREFC on the bandgap, the supply bench still gave a VREG line sensitivity of 13.2 mV/V at tt (VDD 1.71 to 1.89 V, mid code, running ring), of which 3.6 mV/V came from VREFC and the rest from the LDO. The OTA tails were fed by a resistor from VDD, so their current rose 15 % over the range, and the degenerated pair turns the mirror's fixed mismatch into an offset in proportion to that current. The bias resistor now runs from VREF (new port), and the mirror devices were lengthened to l 4 for more DC gain. The supply bench gives 2.7 mV/V at tt.
