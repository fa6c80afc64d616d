# In-loop duty cycle, attempt 2: fast bias on a second coupled stage

To keep the droop of the first attempt away from the ring, the first stage was left as it was and the second stage was AC-coupled from B through an 8 fF MIM capacitor (w 2 um, l 2 um) and self-biased through 22 kohm (res_xhigh_po, l 3 um). N5 and the ring's trim did not move on the short injected bench. With the ring 1.5 % fast the CLK_OUT spread fell from 48.18 to 53.16 % to 49.56 to 53.42 % at ss, which is 22 % narrower, but the mean rose by 1.3 %. A narrower XP2 (1.6 um) brought it back to 47.77 to 51.58 % at ss and 48.28 to 52.26 % at tt.

The attempt failed at ff on the same bench with the ring trimmed to 700 MHz. With XP2 at 1.6 um SOUT held 31.8 % and CLK_OUT 34.5 %. With XP2 at 2.5 um the delay from N5 to SOUT read a whole cycle (1430 ps) and the level shifter drew 556 uW instead of 300 uW. The cause was not traced further. The attempt was not run in the loop and was not kept.
