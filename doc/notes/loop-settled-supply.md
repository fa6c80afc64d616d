# Loop: the supply crept through the transistor runs

With the drawn ring in place, the loop bench's second transistor run gave a reference spur of -25.6 dBc at tt, -31.8 dBc at ss and -23.8 dBc at ff (clean-clone sign-off run of the drawn ring, extracted), and the first run's phase error differed from the model's agreement run by 149 to 191 %. The output ran at 698.3 to 698.6 MHz between the injected edges, so each pulse pulled the ring by about 30 ps.

The presets take VC1 and the supply state from a free run of the bias, DAC, LDO and ring within 100 ns of its start. A 600 ns free run at the tt presets (700.2 MHz between 50 and 80 ns) showed VREG falling from 1.2341 V at 50 ns to 1.2173 V at 600 ns, still falling, and the ring slowing to 680.7 MHz. Sampling every node of the bias, DAC and LDO at 100, 200 and 300 ns found one slow mode, on the LDO's source node (SA, about 0.65 V), which steps by a factor of 0.83 every 100 ns, a time constant near 540 ns. Started from each node's extrapolated level, VREG settled within 100 ns and then moved by under 0.3 mV in the next 100 ns, at 1.2115 V, where the free ring ran at 675 MHz.

Fix: the loop bench now takes the supply state from that settled start (Aitken's extrapolation of three samples, mazurka.measure.settled_level) at two VC1 values 60 mV apart, finds the VC1 that puts the settled free ring on 700 MHz by a secant, and checks it from the interpolated state. The transistor runs start from that state with that VC1, and the model's VC1 moves are added to it. The block measurements keep their own presets. In the loop bench on the extracted ring, VC1 rose from 0.969 to 1.116 V at tt (1.007 to 1.099 V at ss, 1.021 to 1.182 V at ff), the spur fell to -36.4 dBc at tt, -39.7 dBc at ss and -40.6 dBc at ff, and the in-loop duty stayed at 48.8 to 51.9 %. The first run's phase error agreed with the model within 9.1 % at tt and 20.2 % at ff. At ss it did not (727 %), because the transistor ring realigned the step by 0.56 where the model's beta curve gives 0.33, and that row stays open.
