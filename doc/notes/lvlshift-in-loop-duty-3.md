# In-loop duty cycle, attempt 3: second coupled stage with 18 fF

The second attempt was repeated with an 18 fF coupling capacitor (MIM w 3 um, l 3 um) and XP2 left at 2.5 um. On the short injected bench the ring and its trim did not move, and with the ring 1.5 % fast the CLK_OUT spread narrowed from 48.18 to 53.16 % to 48.42 to 52.72 % at ss and from 49.17 to 53.95 % to 49.06 to 53.03 % at tt. With the ring trimmed to 700 MHz CLK_OUT held 49.4 % at ff, where the base circuit holds 50.6 %.

The following table compares the second transistor run of the loop bench (schematic) with the base circuit and with this attempt.

| corner | CLK_OUT duty, base circuit | CLK_OUT duty, attempt 3 | spur, base / attempt 3 |
|---|---|---|---|
| ss | 44.95 to 53.78 % | 45.95 to 53.17 % | -31.5 / -31.2 dBc |
| tt | 45.25 to 52.26 % | 45.81 to 50.61 % | -36.7 / -30.9 dBc |

At ss both runs followed almost the same path (injected cycles of 1281 and 1287 ps, later 1566 and 1569 ps), so the comparison holds cycle for cycle. The injected cycle that the ring shortens went from 4.6 % to 3.6 % below its neighbours, and the one it stretches from 5.2 % to 4.4 % above them. The buffer bench gave 47.33 to 51.21 % over 36 mismatch samples at ss, tt and ff, and the supply power rose by about 60 uW. The polarity sampler bench held 1 and 0 with 215 to 283 ps of margin at tt, ss and ff.

The attempt was not kept in the circuit. It moves SOUT about 60 ps earlier at ss and tt and 76 ps at ff, and it narrows the injected cycle at SOUT as well, where the calibrator measures the ring. The block measurements at ss then read a slope gain 10 % lower (16.4 against 18.3 ps/V) and a least realignment fraction of 0.19 against 0.24. The loop bench was not run at ff, and at tt the spur of the second run went from -36.7 to -30.9 dBc, which this change does not explain by itself. Because the remaining spread comes from the realignment of a ring that runs about 2 % fast in the second run, the in-loop duty cycle must be closed by holding VREG at its trimmed point in that run.
