# acc: gear change upsets the dummy node

Switching GEAR on connected the 21 uA sources, whose drains sat at the rails while disconnected, to the steering nodes. VD fell by about 90 mV and the 4 uA follower needed more than 20 ns to bring it back, so the x8 steps measured in the first 150 ns after the change were 10 to 15 fC instead of 7.2 fC, and bench acc gave a gear ratio of 13.5 to 18.3 at tt.

The gear sources now run all the time. While GEAR is low their current flows into VD through a second gear switch, up and down together, so the follower sees only their difference. A gear change then starts no source and moves no drain from a rail. Bench acc now gives a gear ratio of 7.39 to 12.15 at tt, 7.21 to 10.76 at ss and 7.56 to 13.47 at ff (schematic). The remaining excess comes from the x1 down step at VC 0.5 V (0.69 fC at tt against 8.1 fC in the gear), the same VC dependence that sets the up and down mismatch (see acc: charge per pulse set by the departing switch). The cost is 42 uA a pump from VDD, about 0.23 mW for the three pumps.
