# div16: the held nodes leaked at ff and 125 C, and the trim counted the wrong line

At ff transistors and 125 C the prescaler divided the delay-line ring by 8 or less, so every trim count read about twice the line's true count and the three-bit search ended on a code that `line_inside` rejects. The div16 bench drove only 300 MHz and 1 GHz, and the model and the logic bench count the line ring ideally, so none of them showed it.

## Cause

Each TSPC stage has three nodes that float low during one clock phase: A while CK is high and O is low (XP2 off, XP1 on), B while CK is high after it has discharged (XP3 off), and O while CK is low after it has fallen (XP4 off, B precharged). An off pfet_01v8 of W 1 um at L 0.15 um leaks 190 nA at ff, 1.89 V and 125 C (5.8 nA at ss and 125 C, 0.3 nA at tt), so it lifts such a node past an nfet threshold within about 10 ns. An off nfet of the same size leaks 0.19 nA there, so the nodes that float high hold. Stages 3 and 4 are clocked at an eighth and a sixteenth of the input, and on the line ring (180 to 240 MHz at ff and 125 C) they hold for 17 to 22 ns. SOUT during band search runs at 250 MHz or more at that corner, where every hold is short enough.

The div16 bench was given a case for this (row div16_span): CK1 at 100, 150 and 200 MHz with CK0 held low, as in the trim, and CK0 at 200 MHz and 1.8 GHz, each with the input edges of three output periods counted. On the divider without keepers it gave the following counts (signoff sim through the crossing configuration, schematic).

| input | ff_hot (ff, 1.89 V, 125 C, low passives) | ff_hot_low (ff, 1.71 V, 125 C, low passives) | tt, ss, ff and the other crossings |
|---|---|---|---|
| CK1 at 100 MHz | 0, 0, 0 | 7, 9, 7 | 16 |
| CK1 at 150 MHz | 8, 8, 8 | 8, 8, 8 | 16 |
| CK1 at 200 MHz | 1, 7, 1 | 16 | 16 |
| CK0 at 200 MHz | 7, 1, 7 | 16 | 16 |
| CK0 at 1.8 GHz | 16 | 16 | 16 |

## Fix

Each node that floats low got one nfet keeper, W 0.42 um and L 1 um, in every stage: B to N2 gated by O (through XN3, so only while CK is high), A to VSS gated by CK, and O to N3 gated by A (through XN5, so only while B is precharged). Each is enabled only in the phase in which its node should be low and is consistent with the stage's own state there, so none fights a driver outside the instant of a clock edge. At about 50 uA each is a tenth of the pull-down it races at the edge and 250 times the leakage it holds off. With the keepers the bench reads 16 in every period at tt, ss, ff and the five crossings (section 5 of doc/crossings.rst).

A deck outside the project's benches, of bias, vcdl, bbpd and div16 (schematic) with the line closed into its ring at VC2 = PRE2 and counted by DIV16 for 700 ns, gave the following trim counts over 256 reference periods, read from the DIV_Q periods after 150 ns.

| run | codes 2 to 7, true count | DIV16 without keepers | DIV16 with keepers |
|---|---|---|---|
| ff, 1.89 V, 125 C | 38.0, 35.8, 33.2, 31.6, 29.9, 28.7 | 76.0, 71.6, 66.5, 63.2, 59.8, 57.3 | equal to the true count |
| ff, 1.71 V, 125 C | 37.9, 35.7, 33.1, 31.5, 29.8, 28.6 | true count at codes 2 to 5, 59.6 and 57.1 at codes 6 and 7 | equal to the true count |
| tt, 1.80 V, 27 C | 31.3, 29.5, 27.2, 25.9, 24.5, 23.6 | equal to the true count | equal to the true count |

The ring ran at the same frequency with either divider within 0.1 MHz, so the keepers do not load the line.

## Attempts and costs

The attempts were run on a deck of the divider alone, driven as in bench div16 through 200 ohm with 50 ps edges, at ff_hot, ff_hot_low, ss_cold, tt, ss and ff.

- A keeper made weak by a long device with its gate on the rail, in series with a minimum switch gated by the signal, stopped the divider at every corner at L 4 um, and at tt, ff and ff_hot_low at L 2 um. The long device's channel, about 15 fF at L 4 um, held its source at VSS and shared its charge with node A at each rising clock edge, so A fell to about 0.6 V before B could discharge.
- Keepers at L 0.5 um also counted right from 30 MHz to 2.4 GHz, but they race the edge with twice the current, so L 1 um was kept.
- The first stage alone held its nodes without keepers down to 40 MHz at ff_hot (8 edges a period at 30 MHz), and leaving them out would save about 23 uW at 700 MHz. Every stage got the same cell, so the divider holds at any input rate.
- The keepers' gates load CK, A and O. At 700 MHz on CK0 the divider draws 121.3 uW at tt against 77.9 uW before (bench div16, 113.1 against 73.1 at ss, 131.3 against 83.1 at ff). The divider without keepers still divided 3.6 GHz at tt and ss; with them it divides 2.4 GHz at tt, ss and ff and miscounts at 3 GHz at ss, above the fastest band (1778 MHz at ff).
- Bench div16 takes about 110 CPU seconds a corner, against about 50 before, for the low-rate cases.
