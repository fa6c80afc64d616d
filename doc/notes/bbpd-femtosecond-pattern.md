# bbpd: the 10 fs period does not alternate in the edges testbench

The edges testbench finds the detector's trip point by bisection on a single edge before the main run and then places the 10 fs edges around it. In the main run every 10 fs edge resolved to 1 at tt and ss, so the trip point inside the running pattern lies more than 10 fs away from the one found on the lone edge. Moving the strobe gates of edgesel from CK to the buffered clock, so that SOUT sees the same load in every token state, did not change this. The remaining difference is below the accuracy that the default transient tolerances give on a 60 ps edge. The flip-flop check is not affected, because it compares each DER with the decision actually taken at its own edge, and the testbench prints the number of PD changes per magnitude so that a period without changes is visible.
