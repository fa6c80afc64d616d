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
     - Not built yet (model known-answer test and ratio rows).
   * - DR-3
     - A linearised detector model disagrees with the noiseless transistor
       loop by 45 to 115 percent on a 100 ps step.
     - serious
     - Sign detector for the agreement run, erf law for lock time, linear gain
       for bandwidth and jitter.
     - Not built yet (model unit test and the agreement row).
   * - DR-4
     - The delay line can start outside the detector's capture range and lock
       at T or 3T.
     - serious
     - 3-bit coarse trim counted through DIV16, injection only after DER2 is
       balanced, attempt timer restarted at each band search.
     - Bench loop finds the coarse code on transistors at its corner. Logic
       cases not built yet.
   * - DR-5
     - Band search and the FLL fail at the ends of the range (ff, mode 5).
     - serious
     - Reach test at end codes, FLL as successive approximation of VREFC,
       search ending on the nearer of the last two codes.
     - Not built yet (logic bench case, model lock time at ff).
   * - DR-6
     - A standard PMOS ring is at threshold at the bottom of the VREG window.
     - serious
     - pfet_01v8_lvt at L 0.35 um in the ring.
     - circuits/ring.spice. Bench injection reports K_T at 700 MHz; the
       bands bench is not built yet.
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
       bench uses the two-run method: ten periods on transistors and a
       250-period behavioural settling run fitted to them.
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
     - Not built yet (logic, with a temperature-drift case in its bench).
   * - DR-12
     - Shorting N1 to N2 gives two stable lock points half a ring period
       apart (confirmed on the transistor ring). About half of the starts
       would lock with SOUT inverted against PULSE, where the edge selector's
       token can race and DER3 loses the slope information.
     - serious
     - After injection is enabled, SOUT's polarity is sampled at a delayed
       PULSE, and injection is released and retried when it is wrong, before
       LOCK.
     - Not built yet (logic and polarity sampler). A transistor run started
       in the opposite phase is listed as open.
   * - DR-13
     - Pump leakage is limited per reference period, but ACC2 and ACC3
       update once every M periods, so leakage of 0.1 step a period becomes
       0.1 M step per update and VC3 drifts to a rail once M3 exceeds 10.
     - moderate
     - Leakage at 125 degrees C must stay below 10 percent of a step per
       update interval (M2 or M3 periods), including the fast process, and
       the model takes the measured leakage.
     - Bench acc reports leakage. The M2 and M3 limit and the model term are
       not built yet.
   * - DR-14
     - The phase-margin model omits the detector's initial wrong-sign
       response after a period change, a right-half-plane zero that takes
       about 14 degrees more at 1.5 MHz.
     - serious
     - The phase error is a model state with r = -beta e, DER1 computed from
       2 dT + r + delta - u, and bandwidth and margin taken from that loop.
     - Not built yet (model).
   * - DR-15
     - DER1 to DER3 are clocked by SOUT but enter reference-clocked logic
       without synchronisers, so a metastable DER2 can reach several
       sequencer flip-flops with different values.
     - serious
     - Each DER passes a two-flop synchroniser in the REF domain before any
       logic uses it, and these inputs are constrained as asynchronous.
     - Not built yet (logic and its flow constraints).
