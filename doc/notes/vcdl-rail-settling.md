# vcdl: the first rail drooped for 80 ns when the line started

The first regulated rail was a PMOS pass device behind a Miller-compensated amplifier, with 10 pF on the rail. From the operating point, where the line is still and draws 20 uA, the first input edges pulled VDL from 1.42 V to 1.27 V and the rail took about 80 ns to recover (tt, code 0, VC2 0.4 V), because the amplifier slews the pass gate through the Miller capacitor while the decoupling supplies the line. A native NMOS follower (nfet_03v3_nvt) now carries the line. Its own gate drive meets the step at once, and the amplifier trims only the DC level, so VDL is back within 5 mV after 30 ns. The delay-line benches take their edges after 30 ns.
