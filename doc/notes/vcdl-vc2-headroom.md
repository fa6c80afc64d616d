# vcdl: the VC2 transconductor ran out of headroom

The first bias fed the VC2 transistor straight into the PMOS reference diode of the cells, which sat near 0.8 V. Near the top of the VC2 range the transistor entered triode, and VC2 moved the delay by only 12% at code 0. The transconductor now drains into its own wide lvt PMOS diode near 1.2 V, and that current is mirrored into the NMOS reference diode, where it adds to the fixed current.
