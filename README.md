# mazurka-clock

mazurka-clock is an injection-locked clock multiplier (ILCM) on SKY130 for the transmit side of a die-to-die link. It multiplies a 100 MHz CMOS reference by 5, 6 or 7 and forwards a 500, 600 or 700 MHz clock from a 1.8 V supply. Each rising reference edge becomes a narrow pulse that drives an NMOS switch between two opposite-phase nodes of a five-stage inverter ring, so the ring is realigned to the reference once per period. A triple-point calibrator (frequency, phase offset and slope) keeps the free-running ring period at one Nth of the reference period, so the realignment, and with it the reference spur, stays small. Reference-domain logic starts the multiplier, searches its band and coarse supply code, trims the delay line, acquires lock and tracks drift.

## 1. Block diagram

Blocks in capitals run at the ring rate and are transistors. The logic runs at the reference rate and is SystemVerilog.

```
REF_CLK > REFBUF ─ REFB ─┬─> PULSEGEN ─ PULSE ─┬─> RING (5 lvt inverters on VREG, N1-N2 injection switch, slope control from VC3)
                         │                     │      ▲ VREG          │ N5
                         │    BIAS (bandgap) ─ VREF ─> VREFDAC ─ VREFC ─> LDO <─ VC1      LVLSHIFT ─ SOUT ─┬─> OUTBUF > CLK_OUT
                         │                     │                        BANDBANK <─ band                  ├─> VCDL (own rail) ─ SVCDL ─> BBPD ─ PD
                         │                     ├─> POLSENSE <─ SOUT ─ POL                                 ├─> DIV16 ─ DIV_Q
                         │                     └─> EDGESEL <─ SOUT: windows at E1, E2, E4; 3 x DFF on PD ─> DER1 DER3 DER2
                         │                         ACCPULSE (EN1 EN2 EN3) ─> ACC1 ─> VC1, ACC2 ─> VC2 (VCDL), ACC3 ─> VC3 (RING)
                         └─> LOGIC (rtl/): sequencer, delay-line trim, band search, FLL on VREFC, lock and loss of lock,
                             pulse gating of ACC2 and ACC3, two-flop synchronisers on DER1-3 and POL, DIV16 counter, registers
```

Each leaf block is one SPICE subcircuit in `circuits/`, on kit devices with junction areas and estimated wire loads. `circuits/ilcm.spice` connects them and is included by the benches. The ring block (`circuits/ring.spice`: the five stages, the injection switch, its gate driver and the slope control) is drawn by `layout/ring.py`, and its capacitance-only extraction replaces the schematic in every bench, so its schematic carries no wire estimate. The register map is generated from `regs/registers.toml` into the SystemVerilog register block, the C header (`sw/include/ilcm_regs.h`), the model's register view and `doc/registers.rst`. Behavioural stand-ins for bring-up are kept in `behavioural/` and are never part of a signed-off netlist.

## 2. Results

Every figure below comes from the model or from transistor benches in which the ring is its drawn layout's capacitance-only extraction and every other block its schematic ("extracted" in the last column), unless the column says "schematic" (a bench without the ring). Each names the bench and corner that made it. Every figure comes from the clean-clone sign-off run of this release (`signoff run signoff/ilcm.toml`, CI's own command); `signoff sim signoff/ilcm.toml BENCH --corner CORNER` repeats one bench at one corner. The model figures take every parameter from block simulations of the same corner. Jitter is an estimate from simulated sensitivities and device noise.

The following table lists the closed loop and the model at 700 MHz unless a mode is named.

| figure | tt | ss | ff | limit | bench | source |
|---|---|---|---|---|---|---|
| frequency-loop bandwidth, 500 / 600 / 700 MHz | 0.67 / 0.83 / 0.92 MHz | 0.73 / 0.84 / 0.94 MHz | 0.77 / 0.75 / 0.87 MHz | 0.5 to 2 MHz | model | model, extracted |
| phase margin, 500 / 600 / 700 MHz | 76.0 / 73.9 / 72.3 deg | 71.5 / 69.0 / 66.3 deg | 75.9 / 75.9 / 74.5 deg | at least 55 deg | model | model, extracted |
| frequency over offset-loop bandwidth, 500 / 600 / 700 MHz | 14.3 / 25.1 / 39.6 | 19.0 / 35.9 / 83.7 | 13.7 / 18.5 / 27.4 | at least 10 | model | model, extracted |
| frequency over slope-loop bandwidth, least of three modes | 8.3e3 | 6.8e3 | 10.0e3 | at least 100 | model | model, extracted |
| lock time after reset release, 500 / 600 / 700 MHz | 56.1 / 73.2 / 49.1 us | 51.0 / 64.4 / 56.1 us | 65.0 / 73.2 / 56.1 us | at most 200 us | model (RTL in Icarus around the corner's model) | model, extracted |
| integrated jitter, 10 kHz to 50 MHz, estimate | 0.60 ps | 1.11 ps | 0.51 ps | at most 8 ps at ss | model | model, extracted, estimate |
| transistor loop locked (two-run method) | 1 | 1 | 1 | 1 | loop | extracted and model |
| cycles per reference period, first transistor run | 7 in every period | 7 in every period | 7 in every period | exactly 7 | loop, first run | extracted |
| realignment of the +100 ps step, first transistor run | 0.66 | 0.56 | 0.67 | | loop, first run | extracted |
| model against transistors after the +100 ps step | 9.1 % | 727 % | 20.2 % | at most 20 % | loop, first run and agreement run | extracted and model |
| reference spur, second transistor run | -36.4 dBc | -39.7 dBc | -40.6 dBc | at most -35 dBc (stretch -40) | loop, second run | extracted |
| supply power, second transistor run | 2.43 mW | 2.21 mW | 2.72 mW | at most 5 mW at tt (stretch 3) | loop, second run | extracted |
| in-loop duty of CLK_OUT | 49.9 to 51.9 % | 48.8 to 51.9 % | 50.6 to 51.0 % | 45 to 55 % | loop, second run | extracted |
| CPU of the first / second transistor run | 359 / 215 s | 256 / 179 s | 485 / 457 s | | loop | |

The following table lists the block figures behind the specification's rows and the project's own rows.

| figure | tt | ss | ff | limit | bench | source |
|---|---|---|---|---|---|---|
| band coverage, low end | 276.3 MHz | 210.5 MHz | 380.1 MHz | at most 485 MHz (462 at ff, DR-30) | bands | extracted |
| band coverage, high end | 1386 MHz | 1010 MHz | 1782 MHz | at least 721 MHz | bands | extracted |
| least overlap of adjacent bands | 0.928 | 0.891 | 0.939 | at least 0.25 band | bands | extracted |
| fastest band at VREG 1.45 V on its regulator | 1276 MHz | 981 MHz | 1646 MHz | at least 757 MHz at ss (DR-30) | bands | extracted |
| delay-line span | 2.11 to 4.51 ns | 2.68 to 4.53 ns | 1.79 to 4.72 ns | 2.8 to 4.1 ns inside | vcdl | schematic |
| VREG line sensitivity, VDD 50 mV below and above the corner | 4.06 mV/V | 8.85 mV/V | 4.38 mV/V | at most 10 mV/V | supply | extracted |
| delay-line supply sensitivity, three modes | 0.060 to 0.064 ps/mV | 0.20 to 0.37 ps/mV | 0.084 to 0.100 ps/mV | at most 0.1 ps/mV | vcdl_supply | schematic |
| VREG ripple at 100 MHz, injected ring / 50 mV on VDD | 0.19 / 0.13 mV | 0.14 / 0.16 mV | 0.18 / 0.22 mV | at most 0.4 mV | ldo_ripple | extracted |
| realignment fraction at 100 ps, early / late ring | 0.54 / 0.58 | 0.33 / 0.39 | 0.88 / 0.84 | 0.2 to 0.8 | injection | extracted |
| lock range, low / high | 1.60 / 3.20 % | 0.82 / 2.67 % | 2.41 / 3.81 % | at least 2 % each | injection | extracted |
| slope balance VC3, delta span over 0.5 to 1.3 V | 0.766 V, 5.6 ps | 0.850 V, 6.1 ps | 0.878 V, 9.5 ps | 0.5 to 1.3 V, at least 2 ps | slope | extracted |
| SOUT polarity, right / wrong phase, three modes, and sampling margin | 1 / 0, 186 ps | 1 / 0, 257 ps | 1 / 0, 136 ps | 1 / 0, at least 100 ps | polsense | extracted |
| pump step up / down, tracking | at least 0.59 fC | at least 0.59 fC | at least 0.59 fC | at least 0.5 fC | acc | schematic |
| pump up against down | 42.5 % | 45.9 % | 37.6 % | at most 20 % | acc | schematic |
| pump parasitic residual | 29.4 % | 30.8 % | 44.2 % | at most 10 % of a step | acc | schematic |
| gear ratio | 7.39 to 12.15 | 7.21 to 10.76 | 7.56 to 13.47 | 7 to 9 | acc | schematic |
| ACC3 leakage at 125 C over M3 = 256 periods | 1.97 % | 2.02 % | 1.80 % | at most 10 % of a step | acc | schematic |
| step change with tolerances ten times tighter | 0.00 % | 0.02 % | 0.00 % | under 5 % | acc, acc_tight | schematic |
| 10 fs comparisons that decide with their own sign | 7 of 7 | 7 of 7 | 7 of 7 | 7 | edges | schematic |
| samples that differ from their own edge's decision | 0 of 9 | 0 of 9 | 0 of 9 | 0 | edges | schematic |
| prescaler ratio at 1 GHz | 16 | 16 | 16 | 16 | div16 | schematic |

Bench polsense was mended for the drawn ring before these figures were taken (doc/notes, "polsense: the bench lost its way on the drawn ring at ss").

The logic bench (`python3 -m rtl.bench`, Icarus around the model at the tt parameters, no corner) ran 14 cases with no failed check, and the reset test found no unknown output. LOCK rose 50 to 77 us after reset release or restart in every case that locks, CAL_FAIL was set in the three cases where calibration cannot succeed, and the band-search fault gave 43 failed checks.

The five planted faults were each caught in the clean-clone run. The band-search comparison inverted in the RTL gave 43 failed checks of the logic bench, the sequencer's band code left without a reset gave 2 unknown outputs in the reset test, the band bank's MSB sized as its LSB put the bands out of order at every corner, and the ACC1 pump mirror at four times its ratio moved the model's frequency-loop bandwidth to 2.7 to 3.7 MHz at every corner, past its 2 MHz limit. In the drawn ring's own configuration, the injection switch drawn without the contact on its gate head failed LVS.

Every model row is met in every mode at every corner. The transistor loop locks at every corner, and the reference spur of the second run meets its row at every corner once the runs start from the settled supply (doc/notes, "Loop: the supply crept through the transistor runs"); in the sign-off run before that change the spur was -25.6, -31.8 and -23.8 dBc. The model's agreement with the first transistor run is met at tt only. At ss the transistor ring realigns by 0.56 where the model's beta curve gives 0.33, so the model's phase error after the step is several times the transistor's, and at ff it misses by 0.2 %. Both stay open.

The plots are in doc/plots/: the tuning curves of the 16 bands at tt, ss and ff (tuning_curves.png, bench bands, by `python3 -m mazurka.plot_bands`), the lock transient of the two transistor runs and the settling run at tt (lock_transient.png, loop bench, by `python3 -m mazurka.plot_lock`), the phase noise at 700 MHz by source at ss (phase_noise.png, model bench at ss, an estimate from the ring's impulse sensitivity and device noise, by `python3 -m model.plot_noise`) and the drawn ring (ring_layout.png, by `python3 -m mazurka.plot_layout`). All four come from the clean-clone sign-off run of this release or, for the lock transient, from the same loop bench at tt repeated by `signoff sim`, which gave the same figures.

## 3. Drawn ring

The ring block is drawn by `layout/ring.py`, a klayout.db script run by `make layout`, which writes `build/layout/ring.gds` (never committed). The script places the kit's devices and draws every wire at explicit coordinates. The five lvt stages stand in a row, each inverter's nfet on the VSS row and its pfet in the VREG well directly above five ring tracks of equal length, with lvt dummies at both ends of both rows. Neighbouring ring tracks carry nodes 72 degrees apart in phase, never opposite ones. The injection switch follows the last dummy and reaches N1 and N2 by equal columns, and its gate driver stands next to it so that GATE and the hold node stay short. The slope control follows, with stacked devices joined by li links. The other nets run on one met1 channel between the n row and the VDD well's p row, where switching tracks alternate with quiet ones. The two bias capacitors and the window capacitor share one VSS plate above the ring's p row, and the three xhigh_po resistors stand beside the rows. Taps run the length of every row under met1 straps for VSS, VREG and VDD, and every port is labelled on metal in the top cell. The picture is `doc/plots/ring_layout.png` (`make layout-plot`).

The first floorplan ran every net through one tall channel and left the injection gate dead on the extraction (GATE never rose, realignment 0.01 at tt). The driver and the slope window were resized together with the new floorplan, and the 1 x 1 capacitor on the hold node was removed, because the drawn wiring now does its work (doc/notes, "ring: the drawn injection gate never rose").

The following table lists the drawn ring's own sign-off (`signoff run signoff/ring.toml`, the ring alone, capacitance-only extraction).

| check | result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | 52 devices and 11 ports match |
| extracted wiring capacitance | 168.7 fF |
| area (ring.area_um2) | 1770 um2 (77.5 x 22.8 um) |
| free-running frequency at VREG 1.45 V with the fastest band's load (ring_top) | 1303 MHz tt, 998 MHz ss, 1674 MHz ff, against at least 721 MHz |
| planted fault: the injection switch's gate contact left out | caught by LVS |

The extraction was measured against the schematic at every corner with benches bands, injection and slope: the extracted figures come from the clean-clone sign-off run, the schematic ones from `signoff sim signoff/ilcm.toml BENCH --corner CORNER --schematic` on the same sources. The frequencies are those of the band that the injection bench trims to 700 MHz on the extracted ring (band 7 at tt and ff, band 3 at ss), at the three VREFC codes of bench bands. K_T and beta are each taken at its own trimmed band.

| figure | tt | ss | ff |
|---|---|---|---|
| frequency at VREG 1.02 / 1.26 / 1.52 V, extracted over schematic | 0.784 / 0.790 / 0.790 | 0.746 / 0.752 / 0.761 | 0.778 / 0.787 / 0.793 |
| K_T at 700 MHz, extracted / schematic | 2186 / 2797 ps/V | 1832 / 2060 ps/V | 2981 / 3005 ps/V |
| beta early, extracted / schematic | 0.54 / 0.67 | 0.33 / 0.33 | 0.88 / 0.81 |
| beta late, extracted / schematic | 0.58 / 0.73 | 0.39 / 0.47 | 0.84 / 0.82 |
| delta against VC3, extracted / schematic | 7.3 / -0.08 ps/V | 11.6 / 0.02 ps/V | 16.9 / 0.45 ps/V |

The drawn ring runs at 0.75 to 0.79 of its schematic in the 700 MHz band and at 0.72 at the top of the coverage, above the 0.6 below which the stages would have been resized. The frequency step was left as it was, since the model's bandwidth and phase margin hold in every mode at every corner with the extracted gains. The schematic alone no longer moves delta with VC3: the hold node and the slope window of the drawn ring take 8 to 10 fF from their wiring, the resized driver and window were set on the extraction, and without that wiring the windows close before the slope paths act. The extraction is therefore the reference for the slope control, and this is listed in signoff/pending (ring-window-capacitance).

## 4. Loop bench

The specification asks for the closed loop on transistors at tt, ss and ff, run until its phase error has settled. The whole transistor loop costs about 6 CPU seconds per simulated nanosecond at the tolerances that resolve one accumulator step, so a settling run of several thousand reference periods is out of reach, and the loop bench (`python3 -m mazurka.bench loop`) uses the two-run method of the specification:

1. The block measurements of the corner that the loop needs at 700 MHz are made on transistors (band, VREFC code and VC1 on the free-running ring and its regulator, delay-line code and VC2, VC3 at the slope balance, beta against phase error, pump steps, K_T).
2. The first transistor run simulates the whole loop for eleven reference periods, started in lock in the tracking state with VC1 offset by 20 ACC1 steps and a +100 ps reference step at the fifth edge. The reference-domain logic runs inside it through ngspice's d_cosim with Icarus, started in tracking by the register map's bring-up override, so the pulse gating of ACC2 and ACC3, the gear, the injection enable and the synchronisers act as in the product. The run shows that every period after the first holds exactly N output cycles (counted between boundaries half a ring period from the mean output phase, DR-16), that each DER matches its own detector input measured from the edges, and that each pump moves its control with the sign of its DER. Its integrated phase error after the step is compared with the model's agreement run on the same presets, step and length (loop.step_error_pct).
   Both transistor runs start from a settled supply. The bias, DAC and LDO nodes are sampled at 100, 200 and 300 ns of a free run and taken to the levels they approach (the LDO's source node creeps with a time constant near 540 ns), at two VC1 values 60 mV apart, and VC1 is found by a secant on the free ring run again from those levels. The first run starts at that VC1 plus the 20 steps.
3. The settling run is the phase-domain model's sign-detector run with every parameter from the block measurements of the same corner (DR-18). It starts at injection-on in the acquisition gear and runs until the LOCK rule or the 150 us attempt timer.
4. The second transistor run starts where the settling run ends (the model's VC1 moves added to the settled VC1), with VC2 corrected by the delay-line error that the first run measured from its own edges, and lasts seven periods with no step (DR-17). Spur, power and in-loop duty come from its last five periods.

`loop.locked` is 1 only when the first run holds the count and every sign and the settling run meets the LOCK rule. The bench prints the CPU seconds of each part.

A third transistor run, outside CI (`make loop-opposite`, tt, 60 periods, schematic), starts the whole loop on the wrong lock point with the sequencer in its injection state. The ring held the wrong point with POL low, and the sequencer dropped injection at its first polarity check as designed. The retry 16 periods later met a free ring that had drifted about 2 % below 700 MHz while every pump was off, slipped cycles and was dropped again, so acquisition was not reached. This stays open (signoff/pending, opposite-phase-run).

## 5. Logic

The reference-domain logic (`rtl/`) is synthesisable SystemVerilog clocked by the buffered reference. It runs power-up, the delay-line trim, band search with the reach test at the end codes, the FLL on VREFC, offset acquisition, injection with the SOUT polarity check and retry, acquisition with all three pumps in the acquisition gear, and tracking with ACC2 and ACC3 pulsed once every M2 and M3 periods. LOCK is asserted when the DIV16 count equals 4N ±1 and DER1 and DER2 are each 25 to 75 % ones over two 64-period windows. Coarse VREFC tracking, loss of lock, the 150 us attempt timer, CAL_FAIL after three attempts or an unreachable target, and a restart on a mode write follow the architecture. The DIV16 count is taken in its own clock domain and crosses by a synchronised window and a held value, and DER1 to DER3 and POL pass two-flop synchronisers. The register map is in `doc/registers.rst`.

The logic bench (`python3 -m rtl.bench`) is cocotb on Icarus. It closes the RTL's loops around the model's plant at the tt parameters of `tests/cases/measurements_tt.json` and checks the sequence, the codes, the gating counts and LOCK in every case, and it runs the reset test, which fails on any unknown output after reset.

## 6. Model

The phase-domain model (`model/`, NumPy and SciPy) carries the detector equations of the architecture with the phase error as a state, three BBPD laws (a sign detector for the agreement and settling runs, the expected sign for lock time, and the linear gain for bandwidth, phase margin and jitter), the measured pump steps with residual and leakage, beta as a curve against phase error and the measured VC1-to-VREG response. The model bench (`python3 -m mazurka.bench model`) measures every block at its corner through the sign-off header and netlist, writes `measurements.json`, and prints the model's rows per mode. Lock time comes from the RTL closed around that corner's model in Icarus, and a cold start that never raises LOCK gives the run's length (400 us) as a lower bound, which fails its row. Every injected run of the block measurements is first run up to its first pulse, and its reference is then moved so that the pulse meets the free ring 0.75 ring periods before a SOUT edge, on the right lock point, because the other lock point of the N1-N2 switch can draw the ring from more than half a period. A run that still locks on the wrong point is repeated with the reference moved by half a ring period, and the bench names it. Parts that need none of each other's results run side by side, four ngspice runs at a time, each on one thread. Jitter and phase noise are estimates from the ring's impulse sensitivity function (48 charge kicks in one transient) and `.noise` at the cycle's bias points, and are labelled so. `model/README.md` describes the equations and inputs.

## 7. Use

The project needs `signoff`, the sign-off tool installed on the design machines, ngspice with the SKY130 kit in `$PDK_ROOT`, Magic and Netgen (which signoff runs for the drawn ring), Icarus Verilog and Yosys. The layout script runs with `$PYTHON_EXE` where it is set, otherwise with `python3`, and needs the klayout module, which `make setup` installs from the package registry where it is missing. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, which is printed by the tests.

The transistor loop at the typical corner, its results, and a plot of its lock transient in `doc/plots/lock_transient.png`:

    make setup loop

The tests, as CI runs them (unit tests, `signoff run` on each configuration in `signoff/`, then the open items):

    make setup test

Other targets: `make layout` draws the ring into `build/layout/ring.gds` (the tests do it first), `make layout-plot` redraws its picture, `make model CORNER=ss` runs the model bench at one corner, `make logic` runs the logic bench, `make regs` regenerates the register views, `make measurements` writes `tests/cases/measurements_tt.json` from a model bench run at tt, `make plots` redraws the tuning curves and the phase-noise plot, `make loop-negative` runs the loop with a -100 ps reference step, and `make loop-opposite` starts the transistor loop on the wrong lock point.

Clean-clone runs of `.ci/run` on the 8-core design machine took 44 and 58 minutes before the ring was drawn, 71 minutes on the first commit with the drawn ring while other simulations shared the machine, and 56 minutes on this release with the machine to itself (26 s of unit tests, spec check 2452 s, the four faults of signoff/ilcm.toml 890 s, the drawn ring's own configuration about 20 s). It ended SIGNOFF OPEN for signoff/ilcm.toml (every failure on signoff/pending) and SIGNOFF PASS for signoff/ring.toml, with exit 0. That is above the specification's 30-minute aim, and it stands in signoff/pending. The block measurements run their independent parts side by side, four ngspice runs at a time, each on one thread. The loop bench's two transistor runs take 3 to 8 CPU minutes each, and its presets, the settled supply included, 105 to 164 CPU seconds a corner.

## 8. Repository

The repository is laid out as in the following table.

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level ilcm.spice |
| layout/ | klayout.db drawing of the ring block |
| behavioural/ | behavioural blocks for bring-up |
| benches/ | block testbenches (plain ngspice decks) |
| mazurka/ | block measurements, model and loop bench script, transistor runs, ring noise, plots |
| model/ | phase-domain model, plant, settling and agreement runs, noise estimate |
| regs/ | register description and its generator |
| rtl/ | reference-domain logic, reset test, and the cocotb logic bench in rtl/bench/ |
| sw/ | generated C header of the register map |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | unit tests; test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, register map, design notes, plots |

Every Python package that the specification names (NumPy, SciPy) is served by the package registry, and none was replaced. cocotb, matplotlib, pytest and klayout come from the same registry.
