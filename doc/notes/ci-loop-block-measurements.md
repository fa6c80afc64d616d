# CI: the loop bench measured its blocks again

The CI of the release with the prescaler keepers did not finish within its 7200 s: it had printed the goals and was running the faults when it was stopped. On the design machine the clean-clone run of commit c6b1d56 took 123.7 minutes and 788.3 CPU-minutes, and failed in the loop bench at ff.

Cause. The loop bench measured the 700 MHz share of the blocks (bands, VREFC, presets, settled supply, delay line, pumps, slope balance and realignment) again, after the model bench of the same corner had measured them in all three modes, because benches shared no results. The spec check is bound by the machine's throughput, and CPU seconds grow with its load. The delay-table deck of the model bench at tt took 43.4 CPU seconds run alone, 37 to 47 s as four copies side by side and 102 to 118 s as eight (ngspice 45 on the design machine, with no other work). Sign-off starts every corner's benches together, so the CPU seconds that a bench is quoted under load are about two and a half times its figure alone.

Fix. Both benches ask `mazurka/shared.py` for the corner's block measurements. The first to take the corner's lock in `build/blocks/` measures the whole set with the timing noise, as the model bench did, and the other waits and reads the same file. The key is the content of the corner header, the cell netlist without its comment lines, the top level, the kit cells, the Python sources of `mazurka/` and `model/` and the corner's settings, with the project's root (the kit's model files and ngspice are not in it), so a changed input is measured again and a copy of the project made for a planted fault never reads the original's file. `make signoff` empties the store first. The earlier cache of single ngspice runs (note: CI: the ACC1 mirror fault ran the whole model bench three times over) was keyed by deck and reached into the fault's copy; this store shares one whole measurement between the two benches of one corner in one run.

Run side by side with `signoff sim` at tt (extracted ring) on the otherwise idle design machine, the model bench measured the blocks in 1731 CPU seconds and the loop bench took them from its file, then ran its first and second transistor runs in 188 and 188 CPU seconds. The loop's figures move, because its presets and its model's parameters now come from the measurement of all three modes, whose decks group the runs differently and which also holds the regulator step, the noise and the lock range; which of these moves the agreement was not separated. The agreement figure at tt moved from 61.3 to 56.8 %, and `loop.locked` stayed 1.

The clean-clone run of .ci/run of this change (commit 91f6838, HOME empty, CI=true, the design machine with no other work) ended with exit 0 in 48.5 minutes and 279.3 CPU-minutes, against 103.1 minutes and 712.6 CPU-minutes for commit 7dea50a. The spec check took 2296 s against 5312 s and the faults 526 s against 726 s. The shared block measurements took 1806 to 2473 CPU seconds a corner, and the loop's transistor runs 345 (ss) to 928 (ff) CPU seconds a corner. The model bench reads the same measurement as before this change, made by whichever bench took the lock. Against the datasheet figures of commit 7dea50a, whose prescaler had no keepers, its lock time at 600 MHz moved from 86.4 to 98.6 us at ss and from 52.7 to 86.1 us at ff and its bandwidth at 500 MHz, tt, from 0.93 to 0.92 MHz. The loop's lock, count, realignment and duty figures repeated; the agreement figure reads 56.8 / 46.5 / 56.7 % at tt / ss / ff (from 61.3 / 51.2 / 60.5), the spur -46.7 / -47.1 / -54.5 dBc and the supply power 2.480 / 2.258 / 2.771 mW.
