# vcdl: supply sensitivity of the delay line at ss

The row asks for at most 0.1 ps/mV at the code nearest 2T for each mode (bench vcdl_supply, VDD at the corner's value -50 mV and +50 mV, VC2 0.9 V). Three attempts were made on the regulated rail.

1. Native follower with a five-transistor amplifier. 0.19 ps/mV at tt (code 7, 500 MHz drive), because VDL moved by 37 mV/V. The amplifier's output drain sits at the follower gate, which is referenced to VDL, while its mirror diode is referenced to VDD, so the mirror's balance and the offset followed VDD.
2. A cascode (XPC) on the output side of the mirror, its gate one resistor drop (0.28 V) below the diode. Bench vcdl_supply: 0.060 to 0.064 ps/mV at tt, 0.084 to 0.100 ps/mV at ff, and 0.20 to 0.37 ps/mV at ss.
3. A smaller cascode drop (15 to 25 um of high_po) and a follower twice as wide, to give the cascode room at ss, where the bench takes VDD down to 1.66 V. At ss VDL still moved by 3.5 mV per 100 mV and the delay by 19 ps from 1.66 to 1.76 V (code 7, 500 MHz), so no gain, and version 2 was kept.

At tt with VDL steady the delay still moves by 6.4 ps per 100 mV. The input receiver contributes 2.2 ps and the level shifter with its output driver on VDD 2.5 ps. The row stays open at ss with 0.37 ps/mV. The next step is a gain stage that does not depend on the mirror at 125 C, and a shorter level shifter.
