# edges: 10 fs comparisons about the in-pattern offset

The edges testbench first finds the trip point on a lone edge (ten bisection steps, 78 fs resolution) and then trims the offset VTRIP inside the running pattern. Each trim run repeats the whole pattern from the start up to E3 of the 10 fs period and reads the decisions at E0 to E3. When more than two of them are 1 the offset is raised, when fewer are 1 it is lowered. The step starts at 64 fs and doubles until a run on each side has been seen, and the bracket is then bisected. The trim stops when E0 to E3 alternate, or after ten runs. The main run uses the trimmed offset, and edges.fs_alternating counts the 10 fs edges of that run that decide with their own sign (edges.fs_edges, seven). E4 to E6 take no part in the trim.

The following table gives the results of this testbench (signoff sim, edges, schematic).

| corner | lone-edge trip | trim above it | trim runs | 10 fs edges alternating | der_errors | slowest 10 fs decision | CPU |
|---|---|---|---|---|---|---|---|
| tt | 24.883 ps | 64 fs | 2 | 7 of 7 | 0 of 9 | 380 ps | 252 s |
| ss | 30.508 ps | 64 fs | 2 | 7 of 7 | 0 of 9 | 568 ps | 256 s |
| ff | 21.211 ps | 16 fs | 4 | 7 of 7 | 0 of 9 | 279 ps | 351 s |

The trim above the lone-edge trip is known only to the last step of the search. At tt the 10 fs edges all decide 1 at 32 fs and all decide 0 at 96 fs above the lone-edge trip.

## 1. Tolerances

The tolerances were compared on the main run at tt with the offset held at the trimmed 24.947 ps. The measure is the imbalance of the latch (OP minus ON) 150 ps after the SOUT crossing, which is still linear at 2.8 mV/fs. Its midpoint between the +10 fs and -10 fs edges gives the centring error against the tightest setting, and the spread between edges of the same sign gives the numerical scatter. The following table lists the settings.

| reltol | chgtol | largest step | centring error | scatter | CPU of one main run |
|---|---|---|---|---|---|
| 1e-3 | 1e-14 | 2 ps | 6.1 fs | 0.1 fs | 35 s |
| 1e-4 | 1e-16 | 2 ps | 1.6 fs | 3.7 fs | 40 s |
| 1e-4 | 1e-16 | 1 ps | 2.0 fs | 0.1 fs | 74 s |
| 1e-5 | 1e-17 | 0.5 ps | reference | 0.1 fs | 173 s |

At 1e-4 with a 2 ps step the step control no longer lands at the same place on every edge, so edges of the same sign scatter. The testbench uses reltol 1e-4, chgtol 1e-16 and a 1 ps step (one sixtieth of the edge). The whole testbench at the default tolerances cost 214 s at tt against 412 s at these settings with the same four trim runs.

## 2. Trim search

The first trim doubled the step while the direction held and halved it at every turn. A step doubled after a halving can leave the bracket again, and at ff the search used all ten runs and ended 32 fs above the lone-edge trip with 3 of 7 edges alternating and 720 CPU seconds (edges, ff, schematic). Bisecting the bracket once both sides have been seen found the offset at ff in four runs.
