# ldo: pass device is pfet_01v8_lvt

A pfet_01v8 of length 0.15 um carries only 14 uA per 10 um at a source-gate voltage of 0.8 V (tt, 0.35 V across it), so 0.5 mA at the 1.71 V, 1.45 V dropout point would need about 350 um and several times the gate capacitance. The pass device and its replica use pfet_01v8_lvt at length 0.35 um (60 um in six fingers), for the same reason that the ring uses it.
