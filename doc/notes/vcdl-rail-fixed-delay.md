# vcdl: the fixed delay grew on the regulated rail

On a 1.42 V rail the restoring and alternating inverters, which are standard-threshold devices, made up about 2.5 ns of the delay at tt, so the shortest delay was 2.76 ns at tt and would pass 2.8 ns at ss. The rail was raised to 1.50 V (1.21 VREF, which still leaves the follower's gate inside the amplifier's range at 1.71 V) and the line was cut from 12 to 10 cells, with the bias resistors scaled for the lower rail. The vcdl bench now gives 2.10 to 4.44 ns at tt, 2.67 to 4.46 ns at ss and 1.77 to 4.65 ns at ff.
