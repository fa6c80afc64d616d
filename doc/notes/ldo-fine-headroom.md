# ldo: fine pair ran out of headroom at VC1 = 0.5 V

At VC1 - PRE1 = -0.4 V the source of the VC1 device fell to 0.08 V and its tail sink went into triode, so the incremental fine gain rose to 1.9 times 1/8 (tt). The bias diode and every sink were widened to 32/4 so the sinks saturate near 0.085 V, and the fine pair was widened to 64/2 to lower its gate-source voltage. The fine pair no longer scales exactly with the main pair, which moves the 1/8 ratio by about 1 %. The incremental gain at -0.4 V is now 1.12 times 1/8 at tt and 1.02 at ss. At ff with PRE1 fixed at 0.9 V it is 1.33 at VC1 = 0.5 V and 1.07 at 0.55 V.
