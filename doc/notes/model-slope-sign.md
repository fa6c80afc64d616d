# Model: the slope loop has the wrong sign at tt

The first ring's slope shift falls from 0.22 ps to 0.02 ps as VC3 rises from 0.4 to 1.4 V (-0.2 ps/V). ACC3 lowers VC3 when DER3 is 1, so delta rises and the loop runs away. The model's return ratio of the slope loop has a phase of +90 degrees at low frequency, so no slope_ratio is printed (model, tt typed set). With ACC3 pulsed in every period the plant carries VC3 down by 60 mV in 2000 periods. This is DR-20. The model prints a ratio once the slope control moves delta up with VC3 through zero inside 0.5 to 1.3 V. With +2 ps/V it gives a ratio above the offset ratio (tests/test_model_loop.py).

Once the sign is right, the slope loop will still be slow at the present ACC3 step. With +2.5 ps/V, about the least gain that gives the required authority, the ratio of the frequency-loop to the slope-loop bandwidth is 86000 at N = 5 with M3 = 256, 2700 with M3 = 8 (the smallest that the register holds) and 340 with no gating (model, tt typed set with that slope, 40 uV ACC1 step). The slope loop would then settle in milliseconds, so M3 should be near 8 and the slope gain or the ACC3 step larger.
