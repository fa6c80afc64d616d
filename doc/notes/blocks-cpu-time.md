# Block measurements: CPU time of the model bench

The first complete set of parts at tt took about 26 CPU minutes against the 15 that a corner may take in CI. The accumulator deck alone took 466 s at reltol 1e-5, abstol 1e-14, vntol 1e-7 and chgtol 1e-17 with a 10 ps step limit, the delay table 344 s as forty 40 ns runs, and the injected ring cost 150 ms a nanosecond with the kit's clkbuf_16 at CLK_OUT.

The following changes brought the whole model bench to 897 CPU seconds for the blocks, 1.4 s for the model and 26 s for the three RTL lock runs at tt, and 929, 1.3 and 31 s at ff (signoff sim):

1. The accumulator deck runs with KLU, reltol 3e-5, abstol 1e-12, vntol 1e-6 and a 100 ps step limit (50 s). Its charges moved by under 0.6 % against the tight set.
2. The delay table is three VC2 points a code, each run 19 ns long, measured on the second edge (104 s).
3. SOUT is the only node measured on the injected ring, so the clkbuf_16 at CLK_OUT is replaced by its pin capacitance beside the route, which saves 40 % of each run.
4. The injected runs are short (16 periods for the slope, 30 for the realignment, 15 for each hold), and the free-running parts share decks through alter.

The parts took the CPU seconds in the following table.

| part | tt | ff |
|---|---|---|
| bands | 93 | 124 |
| VREFC table and fine ratio | 10 | 13 |
| presets, three modes | 158 | 154 |
| delay table | 104 | 110 |
| LDO step | 69 | 65 |
| pumps | 38 | 29 |
| slope, three modes | 81 | 98 |
| realignment, three modes | 185 | 194 |
| lock hold, three modes | 125 | 106 |
| ring noise | 34 | 37 |
