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

The datasheet, `doc/datasheet.rst`, gives every figure at tt, ss and ff with the bench that made it, the ports, the register map, the power and area breakdown and the open rows. The following table lists the specification's rows at their worst corner. The ring is its drawn layout's capacitance-only extraction and every other block its schematic ("extracted"), unless the source says "schematic" (a bench without the ring) or "model". Every figure comes from the clean-clone sign-off run of this release (`signoff run signoff/ilcm.toml`, CI's own command; section 9 gives its result and wall time), which repeated the figures of the `signoff sim` runs made before it, and `signoff sim signoff/ilcm.toml BENCH --corner CORNER` repeats one bench at one corner. The model takes every parameter from block simulations of the same corner. Jitter is an estimate from simulated sensitivities and device noise.

| row | worst figure | limit | bench | source | status |
|---|---|---|---|---|---|
| band coverage, every corner | 380 MHz at ff (low end), 1010 MHz at ss (high end) | 485 to 721 MHz covered | bands | extracted | met |
| reference spur at 700 MHz, every corner | -45.7 dBc at tt (-47.8 ss, -54.6 ff) | at most -35 dBc (stretch -40) | loop, second run | extracted | met, stretch met |
| output duty under mismatch, every corner | 47.8 % at ss | 45 to 55 % | buffer | extracted | met |
| power at 700 MHz, tt | 2.48 mW, analog blocks without the logic | at most 5 mW (stretch 3) | loop, second run | extracted | met; stretch met by the analog blocks alone |
| integrated jitter, 10 kHz to 50 MHz, ss | 5.70 ps | at most 8 ps | model | model, estimate | met |
| lock flag after reset release, every corner | 58.2 us at ss (500 MHz); 60.3 us at ss, 1.71 V, -40 °C (700 MHz) | at most 200 us | model | model, RTL in Icarus | met at tt, ss, ff and ss at -40 °C (row lock_time_ss_cold); 500 MHz fails to trim at ff, 125 °C (crossing run) |
| frequency-loop bandwidth, every corner and mode | 0.92 MHz at tt (500 MHz), 1.14 MHz at ff (500 MHz) | 0.5 to 2 MHz | model | model | met |
| phase margin, every corner and mode | 63.0 deg at ss (700 MHz) | at least 55 deg | model | model | met |
| model against transistors, +100 ps step | 56.8 % at tt (46.5 ss, 56.7 ff) | at most 20 % | loop, first run | extracted and model | open |
| transistor loop locked, every corner | 1 at tt, ss and ff | 1 | loop | extracted and model | met |
| logic bench failures, reset unknowns | 0 of 15 cases, 0 | 0 | logic | RTL | met |
| routed logic violations, slack slow / fast | 0, 0.250 / 0.100 ns | 0, at least 0 | flow | flow extraction | met |
| die area | 0.213 mm2 | reported | area | drawn and estimated | reported |

The jitter estimate holds the ring, the reference, the detector's sign, the delay line, the detector, the injection path, the level shifter with the output buffer (0.14 to 0.20 ps), VC1 and the regulator (doc/notes, "Model: jitter sources outside the ring"). It lacks the thermal noise of the kit's xhigh_po resistors, whose behavioural body .noise treats as noiseless. The delay line's own timing noise raised the detector's sigma from about 0.5 ps to 2.4 to 3.8 ps, and with one ACC1 capacitor the bandwidth then spread by 2.9 between ss and ff, because the pulse that drives ACC1 lasted a few gate delays and its charge followed the corner (0.46 fC up at ff against 1.23 fC at ss). That pulse is now timed by the pump's own bias, so its charge holds within 15 % over the corners, and ACC1's capacitor is 20 pF: the bandwidth is 0.93 to 1.14 MHz with at least 63.0 deg of margin in every mode at tt, ss and ff (doc/notes, "accpulse: the frequency-loop pulse followed the corner's gate delays" and "Model: the ACC1 step sized again on the measured BBPD sigma"). The regulator is the largest jitter source at every corner. At ss, 1.71 V and -40 °C, where the model bench runs for the lock row lock_time_ss_cold, the detector's sigma is 1.9 ps. There the bandwidth is 2.11 to 2.46 MHz with 35.1 to 44.4 deg of margin, outside both rows. This is listed in signoff/pending (crossing-model-ss-cold).

The block measurements of the model bench start from the settled supply, as the loop bench's transistor runs do. That brought the model's agreement with the transistors at ss from 727 % to 42.5 % (53.5 % once ACC1's step was made larger, 51.2 % with its bias-timed pulse), but the agreement at tt moved from 9.1 % to 60.2 % (61.3 % with the bias-timed pulse, 56.8 % since the loop bench reads the model bench's measurements of all three modes), so the row is open at every corner with three recorded attempts (doc/notes, "Agreement, attempt 1" to "3").

Six planted faults are run by sign-off. The band-search comparison inverted in the RTL gives failed checks of the logic bench, the sequencer's band code left without a reset gives unknown outputs in the reset test, the band bank's MSB sized as its LSB puts the bands out of order, the ACC1 pump mirror at four times its ratio moves the frequency-loop bandwidth of the short bandwidth bench past 2 MHz (4.10 MHz at tt), and lock polling of the bring-up library blind to CAL_FAIL fails its test. In the drawn ring's own configuration, the injection switch drawn without the contact on its gate head fails LVS.

The plots are in doc/plots/: the tuning curves of the 16 bands at tt, ss and ff (tuning_curves.png, bench bands, by `python3 -m mazurka.plot_bands`), the lock transient of the two transistor runs and the settling run at tt (lock_transient.png, loop bench, by `python3 -m mazurka.plot_lock`), the phase noise at 700 MHz by source at ss (phase_noise.png, model bench at ss, an estimate from simulated sensitivities and device noise, by `python3 -m model.plot_noise`) and the drawn ring (ring_layout.png, by `python3 -m mazurka.plot_layout`).

## 3. Drawn ring

The ring block is drawn by `layout/ring.py`, a klayout.db script run by `make layout`, which writes `build/layout/ring.gds` (never committed). The script places the kit's devices and draws every wire at explicit coordinates. The five lvt stages stand in a row, each inverter's nfet on the VSS row and its pfet in the VREG well directly above five ring tracks of equal length, with lvt dummies at both ends of both rows. Neighbouring ring tracks carry nodes 72 degrees apart in phase, never opposite ones. The injection switch follows the last dummy and reaches N1 and N2 by equal columns, and its gate driver stands next to it so that GATE and the hold node stay short. The slope control follows, with stacked devices joined by li links. The other nets run on one met1 channel between the n row and the VDD well's p row, where switching tracks alternate with quiet ones. The two bias capacitors and the window capacitor share one VSS plate above the ring's p row, and the three xhigh_po resistors stand beside the rows. Taps run the length of every row under met1 straps for VSS, VREG and VDD, and every port is labelled on metal in the top cell. The picture is `doc/plots/ring_layout.png` (`make layout-plot`).

The first floorplan ran every net through one tall channel and left the injection gate dead on the extraction (GATE never rose, realignment 0.01 at tt). The driver and the slope window were resized together with the new floorplan, and the 1 x 1 capacitor on the hold node was removed, because the drawn wiring now does its work (doc/notes, "ring: the drawn injection gate never rose").

The following table lists the drawn ring's own sign-off (`signoff run signoff/ring.toml`, the ring alone, capacitance-only extraction). The kit's KLayout deck checks the width and spacing of psdm and nsdm but not their enclosure of diffusion and taps, and Magic, which makes the implants itself, does not check that enclosure in a GDS that it reads, so the DRC of sign-off does not report it. `make implants` (`mazurka/implants.py`) checks it on the drawn ring and is part of the tests.

| check | result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| implant around diffusion and taps, 0.125 um (psd.5a, psd.5b, nsd.5a, nsd.5b; `make implants`) | no violation |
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

1. The loop takes the corner's block measurements of the model bench, made on transistors, and reads their 700 MHz share (band, VREFC code and VC1 on the free-running ring and its regulator, delay-line code and VC2, VC3 at the slope balance, beta against phase error, pump steps, K_T). The two benches of a corner make them once between them (`mazurka/shared.py`): the first to take the corner's lock in `build/blocks/` measures, the other waits and reads the same file, whose key is the content of the corner header, the cell netlist, the top level, the kit cells, the project's Python sources and the corner's settings, with the project's root, so a copy of the project made for a planted fault measures for itself. The kit's model files and ngspice are not in the key. `make signoff` empties `build/blocks/` first, so a sign-off run measures afresh, and the loop bench run alone pays for the whole set.
2. The first transistor run simulates the whole loop for eleven reference periods, started in lock in the tracking state with VC1 offset by 20 ACC1 steps and a +100 ps reference step at the fifth edge. The reference-domain logic runs inside it through ngspice's d_cosim with Icarus, started in tracking by the register map's bring-up override, so the pulse gating of ACC2 and ACC3, the gear, the injection enable and the synchronisers act as in the product. The run shows that every period after the first holds exactly N output cycles (counted between boundaries half a ring period from the mean output phase, DR-16), that each DER matches its own detector input measured from the edges, and that each pump moves its control with the sign of its DER. Its integrated phase error after the step is compared with the model's agreement run on the same presets, step and length (loop.step_error_pct).
   Both transistor runs start from a settled supply. The bias, DAC and LDO nodes are sampled at 100, 200 and 300 ns of a free run and taken to the levels they approach (the LDO's source node creeps with a time constant near 540 ns), at two VC1 values 60 mV apart, and VC1 is found by a secant on the free ring run again from those levels. The first run starts at that VC1 plus the 20 steps.
3. The settling run is the phase-domain model's sign-detector run with every parameter from the block measurements of the same corner (DR-18). It starts at injection-on in the acquisition gear and runs until the LOCK rule or the 150 us attempt timer.
4. The second transistor run starts where the settling run ends (the model's VC1 moves added to the settled VC1), with VC2 corrected by the delay-line error that the first run measured from its own edges, and lasts seven periods with no step (DR-17). Spur, power and in-loop duty come from its last five periods.

`loop.locked` is 1 only when the first run holds the count and every sign and the settling run meets the LOCK rule. The bench prints the CPU seconds of each part.

A third transistor run, outside CI (`make loop-opposite`, tt, extracted ring, from the settled supply), starts the whole loop on the wrong lock point with the sequencer in its injection state. The ring held the wrong point with POL low, and the sequencer dropped injection at its first polarity check as designed. The free ring now has to pass one fine count before the retry, which comes about 540 periods after the drop, beyond the 90 periods that one run can hold. A retry started near the right point reached acquisition in the right phase and slipped five periods later, because VREG sags by about 25 mV from period 18 of every long whole-loop run, with injection on or off. Both stay open (signoff/pending, opposite-phase-run and loop-supply-sag, and doc/notes, "Loop: started on the wrong lock point, the retry does not lock").

## 5. Logic

The reference-domain logic (`rtl/`) is synthesisable SystemVerilog clocked by the buffered reference. It runs power-up, the delay-line trim, band search with the reach test at the end codes, the FLL on VREFC, offset acquisition, injection with the SOUT polarity check and retry, acquisition with all three pumps in the acquisition gear, and tracking with ACC2 and ACC3 pulsed once every M2 and M3 periods. Before LOCK, a tracking window with DER1 balanced and DER2 on one side sends ACC2 alone back to the acquisition gear, with ACC1 and ACC3 held, until DER2 changes. This is the offset reacquisition. At ss, 1.71 V and -40 C the frequency loop moves 2T by about 10 ps after injection, and the line's tracking step covers only about 2 ps in an attempt (doc/notes, "logic: 700 MHz never raised LOCK at ss, 1.71 V and -40 C"). LOCK is asserted when the DIV16 count equals 4N ±1 and DER1 and DER2 are each 25 to 75 % ones over two 64-period windows. Coarse VREFC tracking, loss of lock, the 150 us attempt timer, CAL_FAIL after three attempts or an unreachable target, and a restart on a mode write follow the architecture. The DIV16 count is taken in its own clock domain and crosses by a synchronised window and a held value, and DER1 to DER3 and POL pass two-flop synchronisers. The register map is in `doc/registers.rst`.

The logic bench (`python3 -m rtl.bench`) is cocotb on Icarus. It closes the RTL's loops around the model's plant at the tt parameters of `tests/cases/measurements_tt.json` and checks the sequence, the codes, the gating counts and LOCK in every case, and it runs the reset test, which fails on any unknown output after reset.

The logic goes through the stock OpenROAD flow scripts at `$FLOW_HOME` on sky130hd by one short script (`flow/`, `make flow`), with CORNERS = slow fast on the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, synthesis on the slow view, and an SDC with the 100 MHz reference, the DIV16 clock at its fastest rate (the fastest band at ff over 16, 8.97 ns) and DER1 to DER3, POL and RST_N bounded as asynchronous inputs into their synchronisers. The routed database is then timed at each corner in an OpenROAD session of its own with a derate of 0.95 early and 1.05 late on cells and nets. The flow bench (`make -s flow-figures`) prints the worst of setup and hold slack at each corner and the violations, the sum of the detailed router's DRC, the antenna check and two KLayout decks on the final GDS (the platform's and the kit's full deck). `flow/README.md` lists the settings and constraints. The routed views stay in `build/flow/` and are never committed.

The following table lists the flow bench's figures from the clean-clone sign-off run. The flow took 831 s of wall time on two cores with the machine otherwise idle (an earlier run of the logic), and 894 s inside the clean-clone sign-off run of commit 70b466a, where it runs beside the simulations.

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) | limit |
|---|---|---|---|
| worst setup slack | 0.507 ns | 4.584 ns | |
| worst hold slack | 0.250 ns | 0.100 ns | |
| worst of setup and hold (slack_slow_ns, slack_fast_ns) | 0.250 ns | 0.100 ns | at least 0 |
| violations (router DRC, antenna, platform deck, kit deck) | 0 (0, 0, 0, 0) | | 0 |
| cells, cell area, core area | 3482, 31258 um2, 68586 um2 | | |

The three misses met on the way, all on the band-search path at the slow corner, are in doc/notes ("flow: ..."). The band search's decision path has the least setup slack, 0.51 ns at slow.

## 6. Model

The phase-domain model (`model/`, NumPy and SciPy) carries the detector equations of the architecture with the phase error as a state, three BBPD laws (a sign detector for the agreement and settling runs, the expected sign for lock time, and the linear gain for bandwidth, phase margin and jitter), the measured pump steps with residual and leakage, beta as a curve against phase error and the measured VC1-to-VREG response. The model bench (`python3 -m mazurka.bench model`) measures every block at its corner through the sign-off header and netlist, writes `measurements.json`, and prints the model's rows per mode. Lock time comes from the RTL closed around that corner's model in Icarus, and a cold start that never raises LOCK gives the run's length (400 us) as a lower bound, which fails its row. Sign-off also runs the bench at ss with -40 °C, the crossing ss_cold, for the row lock_time_ss_cold. There the band sweep's slowest runs are repeated at 80 ns, and the slope ramp's ring slips a cycle, so its line is fitted on the periods before the slip and the bench says so (doc/notes, "Model bench: three block measurements that failed at ss, 1.71 V and -40 C"). Every injected run of the block measurements is first run up to its first pulse, and its reference is then moved so that the pulse meets the free ring 0.75 ring periods before a SOUT edge, on the right lock point, because the other lock point of the N1-N2 switch can draw the ring from more than half a period. A run that still locks on the wrong point is repeated with the reference moved by half a ring period, and the bench names it. Parts that need none of each other's results run side by side, four ngspice runs at a time, each on one thread. Jitter and phase noise are estimates, and are labelled so. The ring's part comes from its impulse sensitivity function (48 charge kicks in one transient) and `.noise` at the cycle's bias points. The delay line, the detector and the injection path are held at each node's crossing of one noiseless edge, and `.noise` there gives the current that moves the edge over that node's window. VC1 and the regulator give their `.noise` spectra, which reach the output through the ring's gain and the injection. `model/README.md` describes the equations and inputs.

The bandwidth bench (`python3 -m mazurka.bandwidth`) measures at 700 MHz only what the frequency loop's bandwidth rests on, the ACC1 step, the ring's fine gain on its regulator, the detector's timing noise and the regulator's response, finds the band and the delay-line code by successive approximation as the chip does, and closes the frequency loop alone in the model. Its project row, frequency_loop_bandwidth (0.5 to 2 MHz), is the one the ACC1 mirror fault is judged by, so the fault check does not repeat the whole model bench at each corner. At tt it gives 1.105 MHz against the model bench's 1.079 MHz at 700 MHz (doc/notes, "Bandwidth: CPU time of the frequency-loop bandwidth bench").

## 7. Bring-up library

The bring-up library (`sw/`) is C11, built with gcc by `make sw` into `build/sw/libilcm.so`, with the register header generated from the register description and Python bindings through ctypes (`from sw import ilcm`). Register access goes through two callbacks, so the same library drives the simulated register port and a real bus. It powers the multiplier up, enables calibration in a mode, waits for band search and for LOCK with a bound by count, and reports CAL_FAIL with the sequencer state and attempt count. `sw/README.rst` gives the API and the error codes. `tests/test_bringup.py` runs the library in a thread that cocotb bridges to the RTL closed around the model in Icarus, as the logic bench does. LOCK came 53.7 to 58.7 us after enable in the three modes, CAL_FAIL with no band in reach after 26.7 us with the unreachable flag, and after three attempts at 461.5 us, and every bad call returned its error code without a register write.

## 8. Crossings

`make crossings` runs each block's shortest bench once, outside CI, at four crossed corners (ss at -40 C, ff at 125 C and 1.71 V, ss with low passives, ff with high passives), and writes `doc/crossings.rst` with every result and the run that made it. The polarity sampler's delay resistor was lengthened from 3 to 3.25 um for ff at 125 C (doc/notes, "polsense: the sample came too close to E0 at ff hot and low supply"). The prescaler's TSPC stages got an nfet keeper on each node that floats low, because at ff and 125 C their pfets' leakage made them divide the delay-line ring by 8 or less (doc/notes, "div16: the held nodes leaked at ff and 125 C, and the trim counted the wrong line"), and the div16 bench alone is also run at a fifth crossing, ff at 125 C and 1.89 V, where that leakage is largest. Eleven cases stay listed in signoff/pending, among them the delay line that stops at code 6 at ss cold and ff with high passives, the injection's lock range below 2 % at three crossings, and the polarity sampler reading the wrong phase as right at ss with low passives. The crossing runs in `doc/crossings.rst` other than div16's were made before ACC1's pulse was timed by the pump's bias and C1 was resized, so its acc rows are those of the fixed-width pulse, and the sweep of 48 runs was not made again (a start of it, stopped after its first two runs, took 1205 and 1803 s for bands and edges at ss cold on a loaded machine).

## 9. Use

The project needs `signoff`, the sign-off tool installed on the design machines, ngspice with the SKY130 kit in `$PDK_ROOT`, Magic and Netgen (which signoff runs for the drawn ring), Icarus Verilog, Yosys, gcc, and OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME`. The layout script runs with `$PYTHON_EXE` where it is set, otherwise with `python3`, and needs the klayout module, which `make setup` installs from the package registry where it is missing. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, which is printed by the tests.

The transistor loop at the typical corner, its results, and a plot of its lock transient in `doc/plots/lock_transient.png`:

    make setup loop

The tests, as CI runs them (unit tests, the implant check of the drawn ring, `signoff run` on each configuration in `signoff/`, then the open items):

    make setup test

Other targets: `make layout` draws the ring into `build/layout/ring.gds` (the tests do it first), `make layout-plot` redraws its picture, `make implants` checks the implants' enclosure of its diffusion and taps, `make model CORNER=ss` runs the model bench at one corner, `make logic` runs the logic bench, `make regs` regenerates the register views, `make measurements` writes `tests/cases/measurements_tt.json` from a model bench run at tt, `make plots` redraws the tuning curves and the phase-noise plot, `make loop-negative` runs the loop with a -100 ps reference step, `make loop-opposite` starts the transistor loop on the wrong lock point, `make flow` runs the logic through the OpenROAD flow, `make area` prints the area of every block, `make sw` builds the bring-up library, and `make crossings` runs the block benches at the crossed corners (outside CI).

The clean-clone run of `.ci/run` of commit 70b466a (HOME empty, CI=true, an 8-core machine with no other work, started afresh and not the one that ran the earlier releases) ended with exit 0 in 54.4 minutes and used 324.1 CPU-minutes (user 319.6, system 4.4), as `.ci/run` prints at its end. Its 575 unit tests passed in 75 s and the implant check found no violation. signoff/ilcm.toml gave SIGNOFF OPEN: spec OPEN (50 of 59 items passed in 2709 s, every failure on signoff/pending), goals PASS and faults 5 of 5 caught in 454 s. signoff/ring.toml gave SIGNOFF PASS. The lock check is not applicable in a clone with no ../shared beside it. Every figure of section 2 is the one that the run of commit 25f82d9 gave on the earlier machine in 263.6 CPU-minutes and 45.6 minutes wall; CPU figures of two machines are not compared here. The model and loop benches of a corner share one set of block measurements (section 4). In the run of 70b466a these took 2037 to 2618 CPU seconds a corner at tt, ss and ff, most of it in the realignment curve and the settled supply of three modes (doc/notes, "Model: CPU time of the block measurements"). The model bench's run at ss and -40 °C for the row lock_time_ss_cold took 2153 CPU seconds more, and the loop's two transistor runs took 359 to 899 CPU seconds a corner. The CPU seconds of a run grow with the machine's load: the model bench's delay-table deck took 43 s alone and about 105 s as one of eight side by side (doc/notes, "CI: the loop bench measured its blocks again"). The ACC1 mirror fault is judged by the short bandwidth bench (section 6), so no fault runs the model bench again. The aim is at most 180 CPU-minutes, which 2 cores would finish within the 120 minutes that CI allows, so ci-time stays in signoff/pending.

## 10. Repository

The repository is laid out as in the following table.

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level ilcm.spice |
| layout/ | klayout.db drawing of the ring block |
| flow/ | OpenROAD flow settings, constraints and timing scripts of the logic |
| behavioural/ | behavioural blocks for bring-up |
| benches/ | block testbenches (plain ngspice decks) |
| mazurka/ | block measurements, model and loop bench script, transistor runs, ring and timing noise, flow figures, area, crossings, the ring's implant check, plots |
| model/ | phase-domain model, plant, settling and agreement runs, noise estimate |
| regs/ | register description and its generator |
| rtl/ | reference-domain logic, reset test, and the cocotb logic bench in rtl/bench/ |
| sw/ | bring-up library, its Python bindings and the generated C header of the register map |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | unit tests; test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review table, register map, crossing runs, design notes, plots |

Every Python package that the specification names (NumPy, SciPy) is served by the package registry, and none was replaced. cocotb, matplotlib, pytest and klayout come from the same registry.
