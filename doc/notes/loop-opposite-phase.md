# Loop: started on the wrong lock point, the retry does not lock

The opposite-phase run (`make loop-opposite`, `python3 -m mazurka.opposite`) simulates the whole transistor loop at tt, 700 MHz, for 60 reference periods with the logic in it through d_cosim. The sequencer is forced into STATE_INJECT with the preset codes, because no register path leads there, and the first pulse is placed half a ring period before the right lock point of the block measurements (0.745 ring periods, 1064 ps), at 0.245. The sequencer checks POL from its 16th period in STATE_INJECT and holds injection off for 16 periods in STATE_DROP, so 60 periods hold one drop and one retry. The sequencer's states and polarity checks are written to the run's log, and the lock point is the delay from PULSE to the next rising SOUT edge in ring periods.

The following table gives both runs (bench opposite, tt, schematic). The first started from the supply state that the block measurements take 100 ns into a free run. The second started from the state after 1.2 us of free run, with VC1 moved from 1.114 V to 1.416 V so that the settled free ring runs at 699.96 MHz.

| figure | first run | second run |
|---|---|---|
| lock point of the first attempt, placed / held | 0.245 / 0.198 | 0.246 / 0.272 |
| POL checked at period (value), then | 16 (0), STATE_DROP | 16 (0), STATE_DROP |
| injection off | periods 18 to 33 | periods 18 to 33 |
| free ring drift while off, mean / last period | 0.023 / 0.145 ring periods a period | 0.074 / 0.150 ring periods a period |
| VREG at the drop / at the retry | 1.229 / 1.210 V | 1.231 / 1.221 V |
| retry met the ring at | 0.730 | 0.397 |
| lock point spread over the retry / share above 0.5 | 0.79 / 53 % | 0.78 / 63 % |
| POL checked at period (value), then | 49 (1), 50 (0), STATE_DROP | 49 (1), 50 (1), 51 (0), STATE_DROP |
| STATE_ACQUIRE reached | no | no |
| CPU of the 60-period run | 1315 s | 1172 s |

The check on the wrong point works as designed. In both runs the ring held the wrong point at 0.19 to 0.28 ring periods with POL low in every period, and the sequencer dropped injection at its first check.

The retry fails for another reason than the lock basin. Every pump is off in STATE_INJECT and STATE_DROP, so nothing holds the ring frequency while injection is off. In the first run VREG was still falling from its unsettled start (42 mV over the run), which is why the second run starts from a settled supply. In the second run VREG held within 2 mV while injection was on, fell by 10 mV in the 16 periods after injection was released and reached 1.210 V by period 48. The free ring slowed from about 0.4 % to 2.1 % below 700 MHz (a drift of 0.03 to 0.15 ring periods a reference period), beyond the low lock range of 1.78 % at tt. The retried injection then slipped a cycle every two to three periods, the lock point ran through the whole ring period, and POL followed it until the sequencer dropped again.

This stays open. A retry can only land on a point that the injection can hold, so the ring frequency must be held, or put back, before injection is enabled again. Candidates are a shorter STATE_DROP, a frequency count before the retry, and the cause of the VREG fall once injection stops. The block measurements' presets share part of the problem, because their free-run frequency is taken within 100 ns of the start while VREG is still falling. The settled free ring ran at 649.0 MHz at the preset VC1, 7.3 % slow.

Both runs used the regulator as it was before its tail currents were doubled (note: ldo: slow VC1 response cost phase margin at ss), so the fall of VREG after injection stops should be measured again with `make loop-opposite` on the present regulator.
