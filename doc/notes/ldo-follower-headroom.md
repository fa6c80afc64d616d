# ldo: summing followers left no headroom

The first cut shifted VREG and VREFC down through NMOS source followers before the OTA pair, to give the OTA output more swing for dropout. At VREG = 1.0 V the follower and pair gate-source voltages stacked to about 1.1 V, and the pair tails sat at 0.08 V in triode (tt operating point). The followers were removed. The main pair now takes VREG and VREFC directly, and the VC1 term enters through a second, degenerated pair that shares the mirror load.
