=====================================
mazurka-clock design review findings
=====================================

1. Findings and their cover
===========================

The plan was broken by reading and arithmetic before any circuit was drawn, and
again later by a second reading of the plan and the specification. The
following table lists each fault that was shown with a failing case, how serious
it is, the fix that was taken, and the bench or run that covers it. "Not built
yet" names the part that will carry the cover, and every such part is listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - entry
     - failing case
     - severity
     - fix
     - cover
   * - DR-1
     - A 32 aC tracking step is smaller than a minimum switch's overlap
       feedthrough, so the real step is 5 to 30 times the design and the
       frequency loop runs at 2.7 to 3.4 MHz with under 36 degrees of margin.
     - serious
     - Two-path frequency control (6-bit VREFC and VC1 at one eighth), current
       steering pumps with a follower-held dummy node and dummy switches,
       ACC2 and ACC3 pulsed once every M periods.
     - Bench acc (charge per pulse up and down, x1 and x8, three VC levels,
       three patterns) and bench acc_tight (tolerances ten times tighter).
   * - DR-2
     - The frequency detector reads (N-2) dT and the three loops are coupled,
       so bandwidth and loop ratios fall short in every mode.
     - serious
     - Detector equations of section 1 of the architecture in the model, dV1
       sized with N-2, dV2 and dV3 sized on the coupled loops.
     - Model known-answer test (N = 7, dT = -1 ps gives x1 = +5 ps,
       x2 = x3 = -2 ps) in tests/test_model_plant.py, and the model rows
       bandwidth, offset_decade and slope_decades per mode.
   * - DR-3
     - A linearised detector model disagrees with the noiseless transistor
       loop by 45 to 115 percent on a 100 ps step.
     - serious
     - Sign detector for the agreement run, erf law for lock time, linear gain
       for bandwidth and jitter.
     - Model unit test ((1 - beta)/beta within 2 % with the steps off) and
       the agreement row of the loop bench.
   * - DR-4
     - The delay line can start outside the detector's capture range and lock
       at T or 3T.
     - serious
     - 3-bit coarse trim counted through DIV16, injection only after DER2 is
       balanced, attempt timer restarted at each band search.
     - Logic bench cases line_2p6t, mode_7_to_5, loss_of_lock and
       trim_off_500, and the lock_time row of the model bench.
   * - DR-5
     - Band search and the FLL fail at the ends of the range (ff, mode 5).
     - serious
     - Reach test at end codes, FLL as successive approximation of VREFC,
       search ending on the nearer of the last two codes.
     - Logic bench cases ff_bands_500 and no_band, the lock_time row at ff,
       and the bands_order row.
   * - DR-6
     - A standard PMOS ring is at threshold at the bottom of the VREG window.
     - serious
     - pfet_01v8_lvt at L 0.35 um in the ring.
     - circuits/ring.spice. Bench bands reports K_T at three VREG points per
       band at every corner.
   * - DR-7
     - Detector output and sample strobes race on the same SOUT edge, so the
       samplers store the previous edge's decision near lock.
     - serious
     - Samplers clock on the falling SOUT edge inside each token window.
     - Bench edges (alternating-sign comparisons at E0 to E4, 10 fs, 1 ps and
       100 ps), every corner. The 10 fs comparisons all decide 1, so that
       part does not alternate yet (listed).
   * - DR-8
     - A 150-period transistor run cannot show LOCK or settle VC2 and VC3.
     - moderate
     - 64-period lock windows, 250-period run from the tracking state with
       VC2 and VC3 from transistor balance runs at the corner.
     - Bench loop prints the lock period, DER ones-fractions, VC changes and
       CPU time. The whole transistor loop costs hours for 250 periods, so the
       bench uses the two-run method: ten periods on transistors and the
       model's settling run with parameters from the block measurements.
   * - DR-9
     - A 2 mV VREG ripple budget gives a -43 dBc sideband.
     - moderate
     - 0.4 mV budget.
     - Bench ldo_ripple (ring load with injection, and 100 MHz on VDD through
       a source impedance).
   * - DR-10
     - An NMOS switch to VSS corrects a late ring only.
     - moderate
     - Switch between the opposite-phase nodes N1 and N2.
     - Bench injection (beta early and late); make loop-negative runs the
       loop with a -100 ps step, which locked at tt (beta 0.51).
   * - DR-11
     - Coarse VREFC tracking steps by 7.1 mV (10 ps of period with the
       planned K_T, 17.6 ps with the measured 2.48 ns/V), while ACC1 corrects
       under 0.03 ps a period. DER1 then stays one-sided the other way for
       over 256 periods, the logic steps back, and a drifting part declares a
       false loss of lock.
     - serious
     - After each VREFC step, ACC1 runs in the acquisition gear until DER1
       changes sign, and the one-sided count restarts only then.
     - Retune state of the sequencer and the drift case of the logic bench.
   * - DR-12
     - Shorting N1 to N2 gives two stable lock points half a ring period
       apart (confirmed on the transistor ring). About half of the starts
       would lock with SOUT inverted against PULSE, where the edge selector's
       token can race and DER3 loses the slope information.
     - serious
     - After injection is enabled, SOUT's polarity is sampled at a delayed
       PULSE, and injection is released and retried when it is wrong, before
       LOCK. Before a retry the free ring must pass one count on the
       512-period window, or the attempt ends and band search starts again.
     - Polarity sampler (rows polarity_right, polarity_wrong and
       polarity_margin in every mode) and the logic bench case inverted. The
       wrong point can draw the ring from more than half a period (0.0 to
       0.6 ring periods at tt, 700 MHz), so the block measurements place the
       first pulse on the right point and check it (note: Block
       measurements: the wrong lock point draws the ring from more than half
       a period). The transistor loop started on the wrong point (make
       loop-opposite, tt) drops injection at its first polarity check. A
       retry started near the right point reaches acquisition in the right
       phase but slips five periods later, because VREG sags by about 25 mV
       from period 18 of every long whole-loop run, so the retry stays open
       (note: Loop: started on the wrong lock point, the retry does not
       lock). Tests of the retry count in tests/test_rtl_sequence.py.
   * - DR-13
     - Pump leakage is limited per reference period, but ACC2 and ACC3
       update once every M periods, so leakage of 0.1 step a period becomes
       0.1 M step per update and VC3 drifts to a rail once M3 exceeds 10.
     - moderate
     - Leakage at 125 degrees C must stay below 10 percent of a step per
       update interval (M2 or M3 periods), including the fast process, and
       the model takes the measured leakage.
     - Rows acc_leak_m2 and acc_leak_m3 at every corner, and the plant's
       leakage over each update interval.
   * - DR-14
     - The phase-margin model omits the detector's initial wrong-sign
       response after a period change, a right-half-plane zero that takes
       about 14 degrees more at 1.5 MHz.
     - serious
     - The phase error is a model state with r = -beta e, DER1 computed from
       2 dT + r + delta - u, and bandwidth and margin taken from that loop.
     - Model unit test (the first DER1 after a period change has the wrong
       sign) and the phase_margin row.
   * - DR-15
     - DER1 to DER3 are clocked by SOUT but enter reference-clocked logic
       without synchronisers, so a metastable DER2 can reach several
       sequencer flip-flops with different values.
     - serious
     - Each DER passes a two-flop synchroniser in the REF domain before any
       logic uses it, and these inputs are constrained as asynchronous.
     - Synchronisers in rtl/ilcm_sync.sv. The flow constraints are not
       built yet (flow).
   * - DR-16
     - At ss CLK_OUT sits 1337 to 1423 ps after REF_CLK in a 1429 ps ring
       period. A 14 ps drift moved one output edge across a reference edge,
       the loop bench read six cycles and printed locked = 0, while every
       ring period stayed between 1410 and 1465 ps.
     - serious
     - Cycles per period are counted between boundaries half a ring period
       away from the mean output phase.
     - Unit tests of the count with an output edge within 1 ps of a
       reference edge and with the ss edges of the failing run, and the
       lock_corners row.
   * - DR-17
     - The short transistor run measures the presets, not the loop. The
       presets leave a delay-line error u of -15.8 ps (tt), -7.1 ps (ss) and
       -22.5 ps (ff), the frequency loop follows it to dT = -u/(N-2), and the
       run printed -39.5 dBc at tt and -24.1 dBc at ff. In-loop duty reached
       54.8 % at ff.
     - serious
     - A second transistor run at each corner starts where the settling run
       ends, with VC2 corrected by the u that the first run measured from its
       own edges, and no step. Spur, power and in-loop duty come from its
       last periods.
     - Second transistor run of the loop bench, rows spur, power,
       duty_in_loop_low and duty_in_loop_high.
   * - DR-18
     - The settling run used the designed 0.9 fC step for all three loops
       and took beta and the lock offset from the transistor run it was
       paired with, which made the agreement row circular. The pump bench
       measures 0.65 to 1.08 fC with 25 to 70 % up/down mismatch.
     - serious
     - One model. The settling run is the phase-domain model's sign-detector
       run, and every parameter comes from block benches at that corner.
     - Settling and agreement runs of model/settle.py, with every parameter
       from the block measurements, and the agreement row.
   * - DR-19
     - EN2 and EN3 were tied high and the three pumps are equal, so the
       offset and slope loops ran as fast as the frequency loop and shared
       its limit cycle.
     - serious
     - The logic gates ACC2 and ACC3 once every M2 and M3 periods (register
       fields), sized from the measured steps for f1/f2 of at least 15 and
       f1/f3 of at least 150.
     - Gating in the sequencer (register fields M2 and M3), the gating case
       of the logic bench, the gated pumps checked in the first transistor
       run, and the rows offset_decade and slope_decades.
   * - DR-20
     - The slope loop has no balance point. Delta spans 0.02 to 0.22 ps
       (tt), 0.08 to 0.24 ps (ss) and -0.10 to 0.30 ps (ff) over VC3 0.4 to
       1.4 V with no zero inside, and VC3 ran to its rail in the tt settling
       run.
     - serious
     - A slope control that moves delta through zero inside VC3 0.5 to 1.3 V
       at every corner with at least +-1 ps of authority.
     - Bench slope, rows slope_balance and slope_span at every corner. The
       controller's input pair was swapped once so that the loop has
       negative feedback. The model bench's slope part balances in every
       mode at every corner since its window reaches the second ring period
       at 500 MHz (note: Ring: the slope window closed before E0 at ff,
       500 MHz).
   * - DR-21
     - The fine gain is 221 MHz/V (tt, ff) and 189 MHz/V (ss), K_T,fine
       451 ps/V against the planned 175 ps/V, so the 90 uV step gives about
       2.6 MHz of bandwidth at sigma = 1 ps, over the 2 MHz limit.
     - serious
     - dV1, the fine ratio or C1 is sized from the model's sigma and the
       measured gain at each corner and mode, every step at least 0.5 fC.
     - ACC1 on 20 pF with its pulse timed by the pump's bias, so its charge
       holds within 15 % over the corners (2.2 to 3.4 fC, 0.10 to 0.19 mV a
       step; note: accpulse: the frequency-loop pulse followed the corner's
       gate delays), rows bandwidth and phase_margin per mode, and the
       acc1_mirror fault on row frequency_loop_bandwidth of bench bandwidth.
   * - DR-22
     - VREFC was a resistive fraction of VDD (0.67 V/V at DC), PRE1 to PRE3
       were VDD/2, and the delay line ran on VDD, so a supply change moved
       the ring through VREG and the delay-line error u, which the frequency
       loop turns into realignment.
     - serious
     - A reference that does not follow VDD feeds the VREFC DAC and the
       presets, and the delay line runs on a regulated rail fed from it.
     - Bandgap reference in the bias block, rows vreg_line and vcdl_supply
       at every corner.
   * - DR-23
     - Under the running ring VREG sits 54 to 68 mV off its DC value and the
       regulator's gate network settles in about 80 ns, inside the frequency
       loop, where the plan assumed a pole above 20 MHz.
     - moderate
     - The model bench measures the small VC1-to-VREG step response with the
       running ring at each corner, and the model's loop includes it.
     - The model bench's regulator step with the running ring, fitted and
       used in the model's loop. The step settled in 62 to 68 ns and cost
       the frequency loop its margin at ss, 700 MHz (51.9 degrees), so the
       five-transistor amplifier runs at twice its current with a larger
       source capacitor and now settles in 19 to 30 ns (note: ldo: slow VC1
       response cost phase margin at ss).
   * - DR-24
     - Pump up/down 25 to 70 %, parasitic charge 25 to 32 %, gear 16 to 18;
       VREG ripple 0.47 mV (ring) and 2.7 to 4.6 mV (VDD); beta not measured
       at ss and ff; the prescaler ratio computed from edge times; the
       tolerance comparison of acc_tight never run; the 10 fs comparisons not
       taken about the detector's own offset.
     - moderate
     - Each row is repaired or gets three recorded attempts before it stays
       listed with its best figure. The pump rows come first because they
       feed the model.
     - Rows acc_*, ripple_ring and ripple_vdd, beta_early and beta_late at
       every corner, div16_ratio by edge count, acc_tight_step with the
       tolerance goal, edges_fs_alternating. The rows still missed stand in
       signoff/pending with their attempts.
   * - DR-25
     - Gated tracking steps move u by about 0.004 ps a period, so offset
       acquisition from one trim count (102 ps at N = 7, 200 ps at N = 5)
       would take 34 to 79 us against a 2 us budget, and a 1024-period
       loss-of-lock rule on DER2 would trip on a healthy part.
     - serious
     - The M2 and M3 gating is lifted in the acquisition gear, offset
       acquisition is budgeted from one trim count at N = 5, and the DER2
       loss-of-lock window is sized from the measured steps.
     - Acquisition gear ungated in the sequencer, register der2_window, the
       logic bench case trim_off_500 and the lock_time row.
   * - DR-26
     - The first injection bench gave beta of 0.36 and 0.61 at tt while the
       transistor loop realigned 0.50. The agreement metric moves as
       1/(beta (1 - beta)).
     - serious
     - Beta is measured against phase error (10 to 100 ps, both signs) on
       the locked ring at the loop's band and VREG with the real pulse
       generator, at each corner, and the model uses that curve.
     - Beta curve in the block measurements, read by the model, and the
       agreement row.
   * - DR-27
     - A stage starved by a fixed current still swings to about VDD/2 and
       its restoring inverters run on VDD, so the delay line moves by about
       +0.5 ps/mV at tt, -0.2 ps/mV at ss and +1.1 ps/mV at the longest code.
     - serious
     - The delay line runs on a regulated rail fed from the reference that
       does not follow VDD.
     - Delay line on its own rail from the bandgap, row vcdl_supply.
   * - DR-28
     - The model's register view holds fields only, so a bring-up library
       run against the model alone would poll a LOCK that never rises.
     - serious
     - The bring-up library runs against the RTL closed around the model in
       Icarus, its register callbacks mapped onto the register port.
     - tests/test_bringup.py: the library against the RTL around the tt
       model, LOCK in each mode, CAL_FAIL with no band in reach and after
       three attempts, and the fault bringup_cal_fail_ignored.
   * - DR-29
     - At ss the presets take 12 CPU minutes and each ten-period transistor
       run 11, so a loop bench with a second run passes 34 minutes before it
       repeats the model bench's measurements.
     - moderate
     - The loop bench reads the block measurements of its corner that the
       model bench reads, made once for both (mazurka/shared.py), the second
       transistor run lasts seven periods, and every bench prints the CPU
       seconds of each part.
     - CPU seconds of each part printed by the model and loop benches, and
       the CPU table of the README.
   * - DR-30
     - 25 % margin at the top of the band plan at ss leaves none once the
       drawn ring runs at 0.8 of its schematic, and the usual range is 0.45
       to 0.8.
     - moderate
     - The schematic kept its fastest band at VREG 1.45 V at or above
       1.26 GHz at ss until the ring was drawn. The drawn ring runs at 0.72
       of its schematic, above the 0.6 that the margin assumed, so its stages
       were not resized. Its extraction replaces the schematic in every
       bench, and the margin is now held on it: 5 % over the top of the
       coverage at ss and 5 % under the bottom at ff.
     - Row ring_top of signoff/ring.toml at every corner; rows band_top
       (at least 757 MHz at ss) and band_bottom (at most 462 MHz at ff) of
       bench bands, extracted ring.
   * - DR-31
     - One VREFC step moves the period by 17 to 18 ps (1.2 %), not under 1 %,
       and 0.4 mV of VREG ripple gives -52.6 dBc through the measured
       1.17 GHz/V, not -57 dBc.
     - moderate
     - Both budgets restated from the measured gain. The injection's lock
       range must hold at least +-2 % at every corner, which covers one step.
     - Rows lock_range_low and lock_range_high of bench injection.
   * - DR-49
     - At ff and 125 C the prescaler's held nodes leak within about 10 ns,
       so it miscounts the delay-line ring and the trim fails.
     - serious
     - An nfet keeper on each node that floats low.
     - Row div16_span; crossing ff_hot.
   * - DR-50
     - At ss, 1.71 V and -40 C, 700 MHz never raised LOCK: the line ended
       acquisition 5 to 10 ps long, beyond its tracking step's reach.
     - serious
     - Before LOCK, ACC2 alone reacquires in the acquisition gear.
     - Row lock_time_ss_cold; logic case ss_cold_700.
