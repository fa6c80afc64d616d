# bbpd: the 10 fs period did not alternate in the edges testbench

The edges testbench found the detector's trip point by bisection on a single edge before the main run and placed the 10 fs edges around it. In the main run every 10 fs edge resolved to 1 at tt and ss, so three of the seven were wrong and PD did not change once in that period (edges, tt, schematic). Moving the strobe gates of edgesel from CK to the buffered clock, so that SOUT sees the same load in every token state, did not change this.

The cause is the memory of the running pattern, not the accuracy of the simulator. At tt the lone edge trips at 24.883 ps, while inside the pattern the 10 fs edges all decide 1 at 24.915 ps and all decide 0 at 24.979 ps. Even at the default tolerances the imbalance of the latch 150 ps after the clock differs by 56 mV between the +10 fs and -10 fs edges, and edges of the same sign agree within 0.2 mV. The comparisons were therefore resolved but not centred. The testbench now trims the offset inside the running pattern, as described in the note on the 10 fs comparisons about the in-pattern offset.
