# Loop: a cycle lost at the reference edge at ss

The loop bench at ss (schematic, 11-period transistor run, +100 ps reference step) printed locked = 0 with six to seven cycles a period. The first CLK_OUT edge after each REF_CLK edge sat 1331 to 1423 ps after it, in a ring period of 1431 ps, so the edge before it was only 8 to 100 ps ahead of the reference edge. The frequency loop was still pulling out the VC1 offset and moved the output phase by about 14 ps a period. In the eighth period that edge crossed the reference edge and landed 9.5 ps after it, and the count between reference edges read 7, 7, 7, 7, 7, 7, 7, 6, 7, 7. No ring period was short or long, so nothing had slipped.

The cause is the counting window. A count taken between reference edges is only safe when the output edges sit well inside the window, and at ss the injected ring holds an output edge within a few picoseconds of the reference edge.

Cycles are now counted between boundaries placed half a ring period away from the mean output phase (the circular mean of the output edges' delays after the reference edge before them), and the output delay used for beta and the step response is taken within half a ring period of the same mean. On the edges of the same run the count is 7 in all ten periods. The edges are kept as a test case (tests/cases/loop_ss_edges.txt), together with a unit test whose output edge sits 0.6 ps either side of the reference edge.
