# logicbench: register writes right after reset release

The first run of the logic bench wrote the mode and the gating ratios in the period after rst_n was released. The logic synchronises the release, so it was still in reset and dropped the writes. Case lock_500 then locked in 51.8 us with the ring at 700.1 MHz and the delay line at 0.71 of 2T, and the gating case counted 171 gating errors against M2 = 4 because the reset ratios stayed in force (python3 -m rtl.bench, tt model).

The bench now waits four periods after the release before its first write. Each case that needs another mode writes it and restarts the sequence, and its lock time still counts from the release.
