# Model bench: three block measurements that failed at ss, 1.71 V and -40 C

The model bench had run only at tt, ss and ff. Run at ss with the temperature at -40 C and high passives (the crossing ss_cold), it failed in three places: two stopped its block measurements, and the third failed the bench after its lock runs. Each failure is in the bench's measurement, not in a block. The bench runs there in every sign-off run, for the row lock_time_ss_cold of signoff/ilcm.toml.

## The slowest bands gave no period

The band sweep runs each of the 16 bands at VREG 1.0, 1.225 and 1.45 V for 32 ns, and reads four ring periods from the second to the sixth rising edge of N5. At ss_cold the slowest bands at VREG 1.0 V give no sixth edge within 32 ns, and ngspice's measure fails ("trig(TARG) out of interval", deck bands_3). Every run could be made longer, but that would add about 2.5 times the sweep's CPU at every corner. A deck whose only faults are such measures and what follows from them (`blocks.too_short`) is therefore run again with every run lasting 80 ns. At ss_cold that was the deck bands_3 alone, and at tt, ss and ff no deck was run again. It has four unit tests: a run lengthened only when an edge is missing, a long run that is still too short failing, a run with another fault (a time step too small) not being repeated, and the log reading.

## A creeping DAC node was extrapolated to 2.2 MV

The settled supply state samples every node of the bias, the VREFC DAC and the regulator three times, 100 ns apart, and takes each to the level that one exponential mode approaches (Aitken's extrapolation, `measure.settled_level`). At ss_cold the DAC node XDAC.FT read 0.6052015, 0.6052172 and 0.6052329 V in mode 5. That is a ramp of 15.7 uV a step, whose step ratio the printed digits cannot tell from 1, and the formula put the node at 2.2 MV. The settled run of that mode, 100 ns long, then ran for more than 13 CPU minutes before it was stopped. The step ratio is now taken as at most 0.99, a time constant of about 10 us, so a ramp moves by at most 99 of its last steps (1.6 mV here). The slowest node that is meant to be extrapolated, the regulator's source node XLDO.SA, has a ratio of 0.90 to 0.97 at ss (mode 7: 0.9686, about 3 us), so the cap does not touch it.

Two lower caps were tried first and not kept:

- With no extrapolation above a ratio of 0.9, the run at tt and -40 C failed ("mode 5: the settled ring does not speed up with VC1"). XLDO.SA had a ratio of 0.934 in one of the two VC1 trials there, and was extrapolated in the other, so the faster trial started from a lower VREG and ran slower.
- With the ratio capped at 0.95, the jitter estimate at ss moved from 5.70 to 6.05 ps, because XLDO.SA's extrapolation in mode 7 fell from 60.6 to 37.3 mV.

## A slip in the slope ramp reversed the slope line

The slope measurement locks the injected ring at VC3 0.4 V and ramps VC3 to 1.4 V over 12 periods, and fits delta = (E2 - E0) - (E4 - E2) against VC3. At ss_cold in mode 7 the free ring there ran 0.34 % slow at the start of the ramp and 0.87 % slow at its end (ring period 1433.5 to 1441.0 ps), against a low-side lock range of 0.30 % (the model bench's own, mode 7). The ring slipped a cycle at VC3 = 1.11 V: E0 came 2 ps after PULSE in place of 1378 ps, and delta read -55 to -66 ps from then on. The line through every period had a slope of -75.5 ps/V, so the model gave no slope-loop figure in mode 7 ("loop 3 has positive feedback"), and the bench failed. The eight periods before the slip give delta -2.7 to +3.2 ps, rising with VC3. The fit now stops at the first PULSE-to-E0 delay that moves by more than a quarter ring period (`blocks.held_before_slip`), and the bench prints the slip as a note. The narrow lock range is open in signoff/pending (crossing-injection-lock-range, lock_range_low).

## Figures

The model bench at ss and -40 C (`signoff sim signoff/ilcm.toml model --corner ss --at temp=-40`, schematic with the extracted ring) then ran to its end in 36.0 CPU minutes (13.1 minutes wall, beside other runs). It gave the following results.

- Lock time: 52.5, 52.6 and 60.3 us at 500, 600 and 700 MHz, with the sequencer's offset reacquisition (note "logic: 700 MHz never raised LOCK at ss, 1.71 V and -40 C").
- Slope: the slope of delta is 10.7, 17.7 and 9.3 ps/V in the three modes, with 700 MHz fitted on the 8 periods before the slip. The slope decades are 7.5e4, 5.2e4 and 1.0e5.
- Jitter: 4.38 ps, an estimate.
- Frequency loop: 2.11, 2.44 and 2.46 MHz of bandwidth with 44.4, 37.9 and 35.1 degrees of margin, outside their rows. The BBPD sigma there is 1.89 to 1.91 ps, against 2.37 to 2.40 ps at ss. This is listed in signoff/pending (crossing-model-ss-cold) and was not worked on here.

The clean-clone sign-off run of commit 25f82d9 gave the same lock times at ss and -40 C, took 1763 CPU seconds for that corner's block measurements, and printed the slip. At tt, ss and ff the same bench gives the release's figures, so none of the three changes acts there. Bandwidth, phase margin and jitter are 0.92 to 1.07 MHz, 68.2 to 70.4 degrees and 4.19 ps at tt; 0.94 to 1.03 MHz, 63.0 to 65.8 degrees and 5.70 ps at ss; and 1.02 to 1.14 MHz, 67.5 to 69.7 degrees and 3.22 ps at ff. The tt and ss figures come from the model (`python3 -m model`) on the block measurements of `signoff sim` runs of bench loop, and the ff figures from `signoff sim` of bench model. No deck was run again at those corners.
