# Phase-domain model

The model is a per-reference-period description of the locked clock multiplier, built from the block benches of one corner. It serves the model bench (bandwidth, phase margin, loop ratios and jitter per mode), the logic bench (the plant that the RTL closes its loops around), and the loop bench (the settling run and the agreement run). Every figure it prints comes from the model and names the measurements file, and so the corner, that it was built from.

## 1. Equations

The edge equations are those of the mazurka-clock architecture, section 1. With T* = T_REF/N, the ring period T = T* + dT, the delay-line error u = tau - 2T*, the realignment r of the injected edge E0 and the slope shift delta after it, each reference period gives the following detector inputs, where DER = 1 means x > 0.

| sample | edges | detector input | at lock |
|---|---|---|---|
| DER1 | E1 against E-1 | x1 = 2dT + r + delta - u | -(N-2) dT - u |
| DER3 | E2 against E0 | x3 = 2dT + delta - u | 2dT + delta - u |
| DER2 | E4 against E2 | x2 = 2dT - u | 2dT - u |

The phase error e of the free-running edge against its lock point is a state. The injection realigns by r = -beta(e) e, with beta read as a curve against e (both signs, e > 0 for a late ring), and e then advances by N dT + delta + r in each period. A period change therefore reaches DER1 with the wrong sign in its first period, which is the right-half-plane zero of DR-14. The BBPD compares each edge with the delayed copy of the edge m = round(tau/T) periods back, so a delay line left outside 1.5T to 2.5T settles at T or 3T, as the detector itself does (DR-4).

## 2. Plant

`Plant(parameters, mode, law, seed, **case)` advances one reference period per call of `period(controls)`. The ring frequency is the band table at VREG, where VREG is the VREFC table plus a fine ratio times (VC1 - PRE1) plus an offset, passed through the fitted VC1-to-VREG response and averaged over the period (DR-23). The running ring pulls VREG off its DC value, and its VC1 gain differs from the DC ratio, so the offset and the fine ratio are solved once per mode from the mode's free-running frequency and fine gain. The plant then runs at both measured figures at the mode's own codes.

The control and case inputs are listed in the following table.

| input | effect |
|---|---|
| en | ring, detector and prescaler run (no edge at all while low) |
| inj_en | injection on, and its fall clears an inverted start |
| gear | every pump moves its measured acquisition-gear charge |
| preset | VC1 to VC3 are held at PRE1 to PRE3 |
| en1, en2, en3 | the pump adds its up or down charge after its sample, plus its residual |
| osc, sel | DIV16 counts the ring (sel = 0) or the delay line closed into a ring of period 2 tau (osc = sel = 1) |
| band_scale, drift_per_s, tau_scale | scale every band, drift the ring, scale the delay line |
| start_inverted | injection locks half a ring period away (pol = 0) until inj_en falls and rises |

Leakage is applied in every period, enabled or not, so ACC2 and ACC3 leak over their whole update interval (DR-13). Each pump saturates at the rails. Law "sign" is a noiseless detector, and law "erf" draws each bit from a seeded generator with probability (1 + erf(x/(sqrt(2) sigma)))/2.

## 3. Linear loop

`model.loop` writes the same equations in z, one sample per reference period, with the BBPD gain K_BB = sqrt(2/pi)/sigma. Each accumulator integrates its detector, V(z) = -K_BB dV x/(M (z - 1)), so a step reaches the ring in the next period. The frequency-loop bandwidth is the unity-gain frequency of its return ratio, and the phase margin is taken there. The offset and slope bandwidths are those of their own return ratios with the faster loops closed, which carries the coupling factor N/(N-2) of the architecture's section 4. M2 and M3 are the reset values of the register view. A loop whose return ratio has the wrong sign at low frequency gives no ratio, and the reason is printed instead. Stability is checked by the argument principle on the closed frequency loop. An unstable loop that reads a negative margin at its crossover is given with that margin, so its rows fail, and a note says so; one that reads a positive margin contradicts the root count and gives no figure.

The step response of x1 to a ring period step, taken from the return ratio, matches the mean of 120 seeded erf-law runs of the plant to within a tenth of its peak (tests/test_model_loop.py).

## 4. Noise

Jitter at 700 MHz from 10 kHz to 50 MHz is an estimate. The free-running ring is described by its jitter constant c (sigma^2 = c tau), which is taken from ISF kicks and the node noise current, or from a ring phase-noise point. Each source reaches the output edge through the per-period loop with the injection and the frequency loop closed. The BBPD's sign adds a dither of unit variance per period. The reference is taken as -150 dBc/Hz with -135 dBc/Hz at 10 kHz (100 MHz) unless the measurements name one, and that assumption is printed. Where no ring noise was measured, no jitter is printed and the reason is given. The BBPD sigma is the ring over two periods with the delay line and the detector added. Without ring noise it is taken as 1 ps, and every bandwidth note says so. The level shifter and the output buffer lie outside the loop and reach CLK_OUT directly, with a white part drawn afresh on every output edge (density 2 sigma^2 / f_out), their flicker, and the bias wander of the shifter's coupled input spread evenly over the band.

The noise entry of the measurements is read as in the following table (single-sided densities).

| key | contents |
|---|---|
| ring_isf | time_s, shift_s_per_c (edge shift per kick charge at one node over one period), nodes |
| sources | ring_white_a2_hz, ring_flicker_corner_hz, vreg_v2_hz, vc1_v2_hz, line_sigma_s, pd_sigma_s, pulse_sigma_s |
| sources, edge paths | line_flicker_s2, pd_flicker_s2 and pulse_flicker_s2 (timing density F_t / f of the delay line, the detector and the injection path) |
| sources, output path | out_sigma_s (white timing of one rising CLK_OUT edge from N5), out_flicker_s2 (F_t), out_bias_sigma_s (bias wander of the level shifter's coupled input) |
| sources, supplies | vreg_spectrum and vc1_spectrum (frequency_hz, v2_hz as measured), pump_sigma_v (white step on VC1 from each ACC1 pulse) |
| timing | the edge-path measurements behind the sources, with their CPU seconds |
| ring_phase_noise | offset_hz, dbc_hz, in place of the ISF |
| reference | floor_dbc_hz, dbc_hz_10k |
| sigma_bbpd_s | the BBPD's timing noise, where it was measured whole |

## 5. Runs

The settling run (`model.settle.settling_run`) uses law "sign", starts at injection-on in the acquisition gear from the mode's presets in the measurements, drops to the tracking gear with the M2 and M3 gating once DER1 and DER2 have each changed sign, and stops at the LOCK rule or after 15000 periods (150 us). A window with DER1 balanced and DER2 on one side starts the offset reacquisition, as the sequencer does: ACC2 alone pumps in the acquisition gear, with ACC1 and ACC3 held, until DER2 leaves that side. The LOCK rule is a DIV16 count of 4N +-1 and DER1 and DER2 each 25 to 75 % ones, in two consecutive 64-period windows.

The agreement run (`model.settle.agreement_run`) starts in the tracking gear at the same presets with VC1 offset by whole ACC1 steps, applies the reference step at the given edge and runs as long as the transistor run. Its figure is the sum over the periods from the step of (offset before the step - offset) / step, the same sum that the loop bench takes from the transistor edges, and `settle.step_error_pct` forms loop.step_error_pct from the two. The VC1 offset is the frequency step of the same run, and its VC1 change from the third period to the last is given as dvc1_mv for the frequency-step comparison. Both runs read every parameter from the measurements (DR-18).

## 6. Use

The model rows of a measurements file, and the ACC1 step, C1 or fine ratio that puts each mode at 1 MHz:

    python3 -m model tests/cases/measurements_tt.json --sizing

The phase-noise plot (doc/plots/phase_noise.png), which fails when the file carries no ring noise:

    python3 -m model.plot_noise MEASUREMENTS doc/plots/phase_noise.png

tests/cases/measurements_tt.json was typed from the first loop's tt figures and says so in its generated_by entry. It stands until the model bench writes its own tt output.
