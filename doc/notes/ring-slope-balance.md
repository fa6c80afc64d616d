# ring: the slope control had no balance point

The first slope control starved the pull-up of the injection gate from VC3. On the injected ring at 700 MHz the slope shift delta = (E2 - E0) - (E4 - E2) stayed between -0.05 and +0.25 ps over VC3 0.5 to 1.3 V with no trend (bench slope, tt, schematic). The switch acts while N1 and N2 cross, four stages before the N5 edge that becomes E0, so a change of the injected slope moves E0 together with every later edge and leaves delta alone.

The control now acts after E0. For about 2 ns after each enabled pulse two pull-downs are switched onto the ring: one on N4 while N1 is high, which speeds the falling N4, and one on N3 while N4 is high, which holds back the rising N3. Their currents come from a pair that compares VC3 with VDD/2, so delta falls as VC3 rises and crosses zero near the middle of the window at every corner. The first cut gated the speed path with N3. That path then also fought the next rising N4, and delta ran from +2.9 to only -0.16 ps (slope, tt). Gated with N1 it acts on the falling edge alone.

The window first closed a fixed time after the pulse. At ss it ran longer and could close between the hold and the speed correction of one pair, which put the zero at 1.15 V with -0.5 ps of authority below it (slope, ss). The window now closes only while N2 and N5 are both high, a phase in which neither path acts, so a pair is always taken whole. The zero then sat at 0.90, 0.97 and 0.95 V at tt, ss and ff, with delta from +3.9 to -1.7 ps (tt), +9.4 to -1.8 ps (ss) and +5.5 to -2.2 ps (ff).

The stretched injection gate of the final ring moves E0 about 0.2 ns later after PULSE. With it the zero sits at 0.95, 0.84 and 1.06 V at tt, ss and ff, delta runs from +3.3 to -2.6 ps, +3.2 to -7.3 ps and +4.9 to -1.9 ps over VC3 0.5 to 1.3 V, and the gain at the zero is -19, -24 and -15 ps/V (bench slope, schematic, at the band that puts VREG nearest mid-window).
