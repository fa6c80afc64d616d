# acc: gear change upsets the dummy node

Switching GEAR on connects the 21 uA sources, whose drains sit at the rails while disconnected, to the steering nodes. VD falls by about 90 mV and the 4 uA follower needs more than 20 ns to bring it back, so the x8 steps measured in the first 150 ns after the change were 10 to 15 fC instead of 7.2 fC. With GEAR held high from power-up the x8 steps are 6.1 to 8.3 fC at tt.

Open fix: a second follower tail enabled by GEAR so VD recovers within one reference period, and precharge of the idle gear drains to their operating level.
