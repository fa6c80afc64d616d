# logic: coarse VREFC tracking stepped the wrong way

In the drift case of the logic bench (model at tt, mode 7, ring drifting faster), VREFC was stepped up 15 times (code 29 to 44) from period 6524 on, while VC1 fell from 0.92 V to 0 V. LOCK fell at period 11914 with the ring at 731.7 MHz, and the sequence restarted at band search.

The step logic took DER1 = 1 as a request for a faster ring. The pumps move VC1 down on DER1 = 1, because DER1 is the sign of x1 = -(N-2) dT - u and is 1 for a short ring period. A DER1 that stays at 1 therefore means that VC1 is being pushed down, and VREFC must step down so that VC1 can return. The step now follows that sign. After the change the drift case held LOCK through its coarse steps (logic bench, 0 failed of 19 checks).
