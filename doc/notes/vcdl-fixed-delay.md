# vcdl: the fixed delay left no range at the corners

With 16 cells about 1.5 ns of the delay at tt (2.2 ns at ss) came from the restoring inverters and did not scale with the starving current, and it moved with the corner far more than the resistor-set current did. The shortest delay at ss and the longest at ff could not both be met. The line was cut to 12 cells, and the VC2 range and the code step were widened so that the current-controlled part covers a ratio of about 5 between code 0 at VC2 1.4 V and code 7 at VC2 0.4 V.
