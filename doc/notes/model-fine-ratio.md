# Model: the DC fine ratio disagreed with the measured fine gain

The first loop's tt presets give the ring gain on a VREG source as K_T 2393 ps/V at 700 MHz (1.17 GHz/V) and the whole free-running ring's VC1 gain as 221 MHz/V. Through the LDO's DC ratio of 1/8 (0.123 in the measurements bench's DC sweep at tt) the first plant's VC1 path gave 146 MHz/V, two thirds of the measured gain, so the settling run would have had two thirds of the loop gain that the bandwidth figures use. The running ring pulls VREG off its DC value, and the pull moves with VC1. The plant now takes VC1 through the ratio of the mode's measured fine gain to the band table's gain at the running VREG (0.188 at N = 7, tt typed set), and keeps the DC ratio and the LDO step's own ratio as printed cross-checks. The plant then reproduces 221 MHz/V within 1 % in every mode (tests/test_model_plant.py).
