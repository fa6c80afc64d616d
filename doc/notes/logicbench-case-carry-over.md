# logicbench: state carried from one case into the next

All cases share one Icarus run (see logicbench-simulator-start). In the first version of that run, the first sample of each case still showed the previous case's outputs and was fed to the new plant. The plant of case inverted saw the injection on and then off, cleared its wrong phase, and the logic was never made to retry ("injection enabled 1 times before LOCK"). Case lock_700 moved from 62.51 us when run alone to 54.96 us when run third, because the DIV16 phase had changed (python3 -m rtl.bench, tt model).

The bench now holds rst_n for six periods before its first sample, longer than any event still scheduled by the previous case, and drives DIV_Q low once. The plant only ever sees outputs taken in reset or later. lock_700 now gives the same lock time alone and within the full run.
