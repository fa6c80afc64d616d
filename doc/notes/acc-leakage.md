# acc: leakage taken from the drift after the preset

The pump leakage had been read from the drift of VC between 15 and 35 ns, just after the preset switch opened, and gave 7.4 % of a step per 10 ns at ss. That window still holds the preset switch's charge tail and the follower settling, not the leakage that acts over an update interval. Bench acc now holds an idle copy of ACC2 and ACC3 at VC 0.5, 0.9 and 1.3 V through a source, raises the temperature to 125 C and takes the DC current. The worst leakage is 5.4 pA at tt, 5.8 pA at ss and 5.0 pA at ff (all at 125 C, schematic), which is 0.10 to 0.11 % of a tracking step over 16 periods and 1.8 to 2.0 % over 256 periods.
