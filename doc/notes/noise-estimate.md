# Ring noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's noise is estimated from two simulations that it can do. Small charge kicks at one ring node in a transient give the impulse sensitivity function (ISF), the edge shift per unit of charge against the phase at which the charge arrives. A .noise analysis with the ring frozen at bias points of its cycle gives the noise current that the devices push into the same node at each phase. The model weights the noise current with the square of the ISF to get the ring's jitter. Every jitter figure built on these numbers is an estimate and is labelled so. The measurement is `mazurka.ringnoise.measure(setting, presets, folder)`, which returns the noise entry of the measurements at one corner.

## 1. Method

The free-running ring (ring, band bank and level shifter, injection off) runs on a VREG source at the 700 MHz band and VREG of the presets. It runs twice for about 450 ns: once without kicks and once with 48 kicks at N1. The kicks come in pairs of opposite sign, each pair at one of 24 phases of the cycle, and every kick is placed inside its own period of the unkicked run. Each shift is the change of the N3 rising edges against the same edges of the unkicked run: their mean offset two to six periods after the kick, less their mean offset over the periods before it, once the previous kick has settled. Half the difference of a pair, divided by the kick charge, is the ISF at that phase. The ring's slow drift and its even-order response to the kick both drop out (note "noise: kick phases bunched and moved the ISF's mean").

The noise current at N1 is taken at the same 24 phases. N1 and N5, the gate of the stage that drives N1, are held by DC sources at the voltages that the unkicked run shows at that phase, and a current-controlled source turns the current in the N1 source into the output of .noise. The white level is the density left by the generators other than flicker from 1 MHz to 1 GHz. Each device's flicker is read as F/f, with F matched over 10 kHz to 50 MHz (note "noise: the kit's flicker is steeper than 1/f"). The flicker corner of the ring's phase noise then follows from the ISF and the flicker of each device, which are independent of one another:

    corner = sum over devices of mean(ISF * sqrt(F))^2 / mean(ISF^2 * white)

The VREG noise comes from .noise of bias, VREFC DAC and LDO at DC, at the mode's VREFC code and VC1, into a noiseless resistor that draws the ring's mean current. The model takes one flat density, so the mean density over 10 kHz to 50 MHz is given. The full spectrum is kept beside it.

The noise decks name the sparse solver, because KLU breaks .noise. The kick run uses trap with at most 200 steps a ring period and reltol 1e-5.

## 2. Noise entry

The entry holds the keys in the following table. The model reads ring_isf and sources, and the other keys are kept for checks.

| key | contents |
|---|---|
| ring_isf | time_s (24 even phases after the N3 rising edge), shift_s_per_c, nodes (5), the kick charge, the run's period, and the measured phases and ISF before they were put on the even grid |
| sources | ring_white_a2_hz (one density per phase), ring_flicker_corner_hz, vreg_v2_hz |
| ring_bias | the held N1 and N5 voltages, the device flicker corner at each phase, the ring's mean current |
| supply | the LDO's DC VREG, and the VREG spectrum from 100 Hz to 1 GHz |
| cpu_s, cpu_parts_s | ngspice CPU seconds, in all and per deck |

## 3. Results

The following table lists the measured figures at the 700 MHz presets (tt: band 7, VREG 1.2155 V; ss: band 3, VREG 1.2415 V; ff: band 15, VREG 1.2309 V). They come from the schematic, run outside sign-off with the corner's header and cells as the sign-off tool writes them.

| figure | tt | ss | ff |
|---|---|---|---|
| ring period on the VREG source | 1424.6 ps | 1422.5 ps | 1427.1 ps |
| ISF rms, kicks of 2 fC at N1 | 1446 s/C | 1655 s/C | 1131 s/C |
| ISF mean | -157 s/C | -160 s/C | -122 s/C |
| ISF peaks | 2041 and -2954 s/C | 2506 and -3300 s/C | 1584 and -2324 s/C |
| white noise current at N1 over the cycle | 5.3e-24 to 3.2e-23 A^2/Hz | 7.7e-24 to 3.2e-23 A^2/Hz | 4.6e-24 to 3.8e-23 A^2/Hz |
| jitter accumulation c (sigma^2 = c tau, five nodes) | 8.0e-17 s | 1.19e-16 s | 4.9e-17 s |
| device flicker corner, largest over the cycle | 14.5 MHz | 10.9 MHz | 18.7 MHz |
| phase-noise flicker corner of the ring | 750 kHz | 556 kHz | 1085 kHz |
| VREG noise at 10 kHz, 1 MHz, 10 MHz, 50 MHz | 292, 84, 32, 10 nV/rtHz | 297, 85, 34, 8 nV/rtHz | 289, 87, 28, 13 nV/rtHz |
| VREG noise, mean density over 10 kHz to 50 MHz | 1.02e-15 V^2/Hz | 1.12e-15 V^2/Hz | 0.93e-15 V^2/Hz |
| ngspice CPU of the measurement | 79 s | 82 s | 89 s |

The model (`python3 -m model`) was run on a copy of tests/cases/measurements_tt.json with each corner's noise entry put in. The loop figures of that file are typed from the first loop at tt, so the ss and ff columns carry their own noise through the tt loop. The results are listed in the following table, as estimates from the model with measured sensitivities and device noise, 10 kHz to 50 MHz at 700 MHz.

| source | tt | ss | ff |
|---|---|---|---|
| ring | 1.23 ps | 1.17 ps | 2.91 ps |
| reference (assumed -150 dBc/Hz floor) | 0.36 ps | 0.33 ps | 0.69 ps |
| BBPD sign dither | 0.75 ps | 0.66 ps | 1.94 ps |
| VREG | 3.89 ps | 3.36 ps | 10.13 ps |
| total, model.jitter_ps | 4.16 ps | 3.63 ps | 10.74 ps |
| BBPD sigma at N = 7, from the ring alone | 0.48 ps | 0.58 ps | 0.38 ps |
| model bandwidth and phase margin at N = 7 | 4.26 MHz, 14.4 deg | 3.64 MHz, 24.5 deg | 5.07 MHz, 1.6 deg |

The specification's limit is 8 ps rms at the slow corner. VREG noise carries most of the estimate. At tt the LDO's two tail devices (XT1 and XT2) give 56 to 67 % of the VREG density up to 1 MHz, and the LDO amplifier's input pair (XM1, XM2) and the VREFC buffer's pair (XN1, XN2) lead at 10 MHz.

The ff total follows from the loop rather than from the noise. The typed accumulator step was sized for a BBPD sigma of 1 ps, and with the ring's own 0.38 ps the frequency loop runs at 5 MHz with 1.6 degrees of margin, so its peaking multiplies every source. The same holds in part at tt and ss, whose bandwidths also lie above the specification's 2 MHz. The figures of the jitter row are only final once the accumulator step is sized from the measured sigma at each corner.

## 4. Checks

The kick charge was varied at tt. With 1, 2 and 4 fC the ISF rms was 1448, 1446 and 1443 s/C, its mean -155, -157 and -155 s/C, and the flicker corner 750 kHz in each, so the kicks are small enough to be linear. Kicked at N3 instead of N1 (tt, 2 fC), the ring gives an ISF rms of 1398 s/C, c of 7.4e-17 s against 8.0e-17 s, and a corner of 759 kHz. Taking N1 for all five nodes is therefore pessimistic by about 8 % in c.

## 5. Limits

The following are not measured, and the model says so in its notes: the delay line's and the detector's timing noise (line_sigma_s and pd_sigma_s), the injection path's (pulse_sigma_s), and VC1's noise (vc1_v2_hz). Without the first two the BBPD sigma comes from the ring alone (0.48 to 0.57 ps at tt), which raises the model's bandwidth above the figure it would have with the whole detector path.

The mean VREG density over the band overstates the VREG share, because the real spectrum falls from 84 nV/rtHz at 1 MHz to 10 nV/rtHz at 50 MHz while the model passes a flat density above its loop bandwidth. The flicker of the kit's lvt devices falls as f^-1.2, so the ring's flicker is read low at 10 kHz and high at 50 MHz, by up to 2.4 times. The LDO sees a resistor in place of the ring, and VC1 is held by a source.
