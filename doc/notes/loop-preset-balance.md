# Loop: presets from a balance run took too long

The first loop bench found the VC2 and VC3 balance points by ramping both controls for 70 reference periods on the injected ring with the delay line, detector, edge selector and samplers. At the measured 3 to 6 CPU seconds a nanosecond that run alone needed most of the 30 minutes of a corner.

VC2 now comes from the delay line on its own loads (eight codes, then three VC2 points on the chosen code, driven by SOUT-like edges through 200 ohm), and the residual error of tau is measured in the transistor run from its own edges. VC3 comes from a 30-period ramp on the injected ring alone. The settling run starts VC2 where the transistor run's measured tau equals two target periods.
