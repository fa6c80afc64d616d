# ring: the drawn injection gate never rose

The first drawn ring passed DRC and LVS, but in bench injection at tt on its extraction the realignment fraction was 0.0066 early and 0.0324 late (0.72 and 0.62 on the schematic), so the injection did nothing. A 40 ns run of the injected ring at 700 MHz (extracted, tt) showed GHOLD reaching only 1.17 V within the 186 ps pulse, GHB falling to 1.14 V and GATE staying at 0.01 V. The schematic reached 1.68 V on GHOLD and held GATE on for 409 ps.

Cause: the first floorplan ran every net on a met1 track of one tall channel, with the capacitors at the far end of the block. The extraction gave GHOLD 14.4 fF of wiring (4.0 fF of it to GHB, which swings the other way), GHB 9.9 fF, PULSEB 7.4 fF and WHOLD 12.8 fF, against the 2 to 3 fF that the first cut had budgeted. XGP (1 um) could not charge GHOLD within the pulse, and the 0.84/0.42 um inverter could not pull GHB down.

Fix, in layout and sizes together. The capacitors moved above the ring's p row, the gate driver sits next to the switch, stacked devices share li links instead of tracks, and switching tracks alternate with quiet ones. GHOLD fell to 8 fF of wiring and GHB to 6 fF. The 1 x 1 capacitor on GHOLD was removed, because the wiring alone is now about twice the node's device capacitance, which was the capacitor's role. XGP and XWP went to 3 um, the NAND to 1.5 um, the GHB inverter to twice its size, XGN to 7.5 um (gate on for 0.41 ns at tt, as before), XCW to 1 x 1 and XWN to 2 um (window 2.45 ns at tt). Bench injection at tt on the extraction then gave 0.54 early and 0.58 late, and bench slope kept its balance (0.77 V, span 5.6 ps).
