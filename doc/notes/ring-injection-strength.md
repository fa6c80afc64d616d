# ring: injection strength over the corners

With the injection switch at w=2 um the realignment fraction was 0.79 for an early ring and 0.89 for a late ring at 100 ps phase error, above the 0.3 to 0.7 window. The switch was reduced to w=0.8 um, which gave 0.36 and 0.61 with the final band bank. The two directions are not equal at this error, because the correction is not linear over 100 ps (7 % of a period), so both must be checked after any change of the switch or the gate driver.

The switch has two stable points per ring period. In the right one E0 follows PULSE by 0.6 to 0.9 ring periods, in the other by 0.2 to 0.5, and the injection bench locks the ring in the right one before it measures anything.

## Attempt 1: starved gate, w=0.8 um

On the locked ring with the real pulse generator the starved gate gave 0.36 early and 0.62 late at tt, but the correction of an early ring stopped growing at 48 ps (150 and 200 ps of error) and fell to zero at 300 ps. That held the lock range near 1 % on one side (injection, tt, schematic). At ff the same switch gave 0.94 and 0.89. The gate only opens after the nodes have crossed, so an early ring is corrected by a switch that is already short of time.

## Attempt 2: gate window stretched from the reference current

The gate is now held on past the pulse until a hold node is discharged by three times the 5 uA reference, so the switch spans the crossing from either side. At tt w=0.6 um gave 0.51 and 0.53 with a lock range of -2.0 and +3.4 %, and w=1.2 um gave 1.06 and 1.12 with -3.0 and +5.3 %. The ring keeps w=0.7 um. With the band that puts VREG nearest mid-window the bench gives the following figures (injection, schematic).

| corner | band, VREG | early | late | lock range low | lock range high |
|---|---|---|---|---|---|
| tt | 7, 1.202 V | 0.69 | 0.60 | 1.8 % | 3.9 % |
| ss | 5, 1.314 V | 0.25 | 0.32 | 1.2 % | 2.6 % |
| ff | 11, 1.144 V | 0.85 | 0.78 | 2.3 % | 4.6 % |

## Attempt 3: gate window timed by a long NMOS

The hold node was then discharged by a long NMOS with its gate at VDD, so that the window shortens where the switch is strong. With w=0.7 um this gave 0.87 and 0.69 at tt (-2.0 and +5.1 %), 0.66 and 0.79 at ss (-2.2 and +3.6 %) and 0.96 and 0.96 at ff (-2.2 and +5.4 %), with the earlier band bank. The window grew so long at tt that the two stable points came 0.37 ring periods apart instead of a half, the polarity sampler found E0 at 0.37 periods with both values of POL, and the slope gain changed sign at tt (+15 ps/V against about -20 ps/V elsewhere). Attempt 2 was kept.

A fraction under 0.8 at 100 ps together with 2 % of lock range asks for a correction that keeps growing to 200 ps of error. This switch gives that only when it is strong enough to exceed 0.8 at 100 ps, so beta_early at ff and the low side of the lock range at tt and ss stay open.
