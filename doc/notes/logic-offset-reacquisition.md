# logic: 700 MHz never raised LOCK at ss, 1.71 V and -40 C

At slow transistors, 1.71 V and -40 C with high passives (the crossing ss_cold), a cold start in mode 7 never raised LOCK. Every attempt ended on the 150 us attempt timer with DER2 on one side, and the three attempts ran out. The lock-time row ran at tt, ss and ff only, and the crossing runs use block benches, so nothing in sign-off ran the model there.

## Failing case

The model bench was run at ss with the temperature at -40 C (`signoff sim signoff/ilcm.toml model --corner ss --at temp=-40`, which is what the row lock_time_ss_cold of signoff/ilcm.toml runs). With the sequencer as it was, the lock run on its measurements (`python3 -m rtl.bench.lock`, seeds 1 and 2) never raised LOCK in mode 7 within the run's 400 us. Seed 1 went as follows.

| period | state | ring (MHz) | tau - 2T* (ps) |
|---|---|---|---|
| 5006 | offset | 706.5 | 151.8 |
| 5535 | inject | 697.8 | 10.2 |
| 5560 | acquire | 697.8 | 10.2 |
| 5582 | track | 701.6 | 6.8 |
| 16491 | band, second attempt | 701.1 | |
| 40007 | track, third attempt, end of the run | 700.6 | |

The trim ends on delay-line code 0 and band search on band 2. The offset state balances the line against the free ring, which the FLL leaves at 697.8 MHz, 0.31 % slow. Once injection is on, ACQUIRE pulls the ring to 700 MHz and 2T falls by about 9 ps, so the line is 10 ps long. ACQUIRE leaves the acquisition gear once DER1 and DER2 have each changed. Here that took 22 periods: DER2 changed in its first period, because it was balanced against the free ring, and DER1 changed as the ring passed 701 MHz. In tracking the frequency loop settles where x1 = -(N-2) dT - u is zero, with the line 5 to 7 ps long (tau - 2T* = u), and DER2 reads 0 in every 64-period window. One tracking step of ACC2 moves the line by about 0.02 ps there: 0.07 mV on VC2 every M2 = 128 periods, at the line's least gain of about 0.3 ps/mV (code 0 near the top of VC2's range). That is about 2 ps in an attempt. The tracking gear cannot cover the offset, so LOCK never rises.

## Attempts

Each attempt was run on one set of the model bench's measurements at ss_cold (made before the bench fixes of the note "Model bench: three block measurements that failed at ss, 1.71 V and -40 C" were complete), through `rtl.bench.lock` with detector-noise seeds 1 to 4 in each mode.

1. **DER2's reference follows DER2 until DER1 has moved.** In ACQUIRE only a change of DER2 after the frequency loop's first crossing counts. Mode 7 still never locked. The gear's frequency overshoot swung the ring from 697.8 to 701.8 MHz and back to 699.1 MHz. DER2 changed on that swing, so ACQUIRE ended 35 periods in with the line 5.4 ps long. Modes 5 and 6 locked in 82.4 and 115.7 us (seed 1). Not kept.
2. **ACQUIRE holds the gear until a 64-period window passes the LOCK rule.** This was counted once DER1 and then DER2 had moved. Lock times were 50.1 to 160.7 us in mode 5 and 51.8 to 71.6 us in mode 6. In mode 7 they were 209.1, 81.7 and 209.2 us, and one seed never locked. With all three pumps in the acquisition gear, the frequency loop's limit cycle moves 2T by about ±4 ps from period to period. DER2 therefore balances a window with the line still 2.1 to 2.6 ps long, and tracking again cannot close that in one attempt. Not kept.
3. **Offset reacquisition (kept).** A new sequencer state, reoffset (state 14), is entered from tracking before LOCK. A 64-period window with DER1 balanced (16 to 48 ones) and DER2 on one side sends ACC2 alone into the acquisition gear, with ACC1 and ACC3 held and injection on. The state ends when DER2 leaves the side of that window, after DER_START periods, and tracking resumes. With the frequency loop held, 2T stands still, so DER2's change marks the balance of the line against the settled ring. The frequency loop then settles again. If x1 had balanced with a line error u, the reacquisition leaves -2u/(N-2), which is 0.4 u at N = 7. Mode 7 at ss_cold locked in 58.3 to 61.0 us over seeds 1 to 16, after one reacquisition of about 40 periods. Modes 5 and 6 locked in 49.3 to 53.4 and 51.8 to 55.3 us (seeds 1 to 4).

The model's settling run (`model.settle.settling_run`, the loop bench's third part) follows the same rule, so it matches the logic.

## Figures after the change

Lock times of the model bench's lock run (`rtl.bench.lock`, seed 1). Each was run on block measurements made with this change: tt and ss from the loop bench's runs (`signoff sim signoff/ilcm.toml loop`), which measure the same blocks as the model bench; ff from `signoff sim signoff/ilcm.toml model --corner ff`; and ss at -40 C from the run of the row lock_time_ss_cold. The "before" column is the sequencer before the change. For tt, ss and ff it is the release's datasheet, and for ss at -40 C it is the same measurements.

| corner | 500 MHz (us) | 600 MHz (us) | 700 MHz (us) | before, 500 / 600 / 700 MHz (us) |
|---|---|---|---|---|
| tt | 55.0 | 49.6 | 48.9 | 71.0 / 49.6 / 48.9 |
| ss | 58.2 | 51.6 | 52.9 | 51.5 / 98.6 / 98.9 |
| ff | 56.8 | 54.4 | 49.4 | 85.9 / 86.1 / 49.4 |
| ss, 1.71 V, -40 C | 52.5 | 52.6 | 60.3 | 52.4 / 52.5 / no LOCK in 400 us |

The clean-clone sign-off run of commit 25f82d9 (.ci/run) gave the same lock times at every corner, ss at -40 C included. At ss and -40 C, seeds 1 to 8 lock in 49.3 to 53.4 us at 500 MHz, 51.0 to 55.3 us at 600 MHz and 59.3 to 61.0 us at 700 MHz. Before the change, seeds 1 and 2 at 700 MHz did not lock. The logic bench (15 cases, tt model and one ss_cold case) has no failed check. Its lock cases at tt moved from 99.2, 90.4 and 92.6 us to 94.7, 62.3 and 53.8 us at 500, 600 and 700 MHz. The bring-up library's runs lock 53.7 to 58.7 us after enable, against 79.7 to 86.5 us before. Every figure is from the model and the RTL, not from transistors.

The model's settling run of the loop bench locks sooner as well. On tests/cases/measurements_tt.json at 700 MHz with VC1 20 steps off, it locked in 4.1 us against 66.6 us before. The loop bench's second transistor run starts from its end.

## Cover

The logic bench has the case ss_cold_700, a cold start at 700 MHz around the model of tests/cases/measurements_ss_cold.json. The model bench wrote that file at ss, 1.71 V and -40 C, and `make measurements` writes it again. Its checks include the pump enables of the new state: ACC2 in the acquisition gear, ACC1 and ACC3 held, and injection on. The row lock_time_ss_cold of signoff/ilcm.toml runs the model bench at ss and -40 C in every sign-off run.
