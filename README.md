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

Each leaf block is one SPICE subcircuit in `circuits/`, on kit devices with junction areas and estimated wire loads. `circuits/ilcm.spice` connects them and is included by the benches. The register map is generated from `regs/registers.toml` into the SystemVerilog register block, the C header (`sw/include/ilcm_regs.h`), the model's register view and `doc/registers.rst`. Behavioural stand-ins for bring-up are kept in `behavioural/` and are never part of a signed-off netlist.

## 2. Results

Every figure below comes from the schematic (no block is drawn yet) or from the model, as the last column says. Each names the bench and corner that made it. Every figure comes from the clean-clone sign-off run of this release (`signoff run signoff/ilcm.toml`, CI's own command); `signoff sim signoff/ilcm.toml BENCH --corner CORNER` repeats one bench at one corner. The model figures take every parameter from block simulations of the same corner. Jitter is an estimate from simulated sensitivities and device noise.

The following table lists the closed loop and the model at 700 MHz unless a mode is named.

| figure | tt | ss | ff | limit | bench | source |
|---|---|---|---|---|---|---|
| frequency-loop bandwidth, 500 / 600 / 700 MHz | 0.65 / 0.78 / 0.92 MHz | 0.67 / 0.83 / 0.97 MHz | 0.94 / 0.90 / 0.86 MHz | 0.5 to 2 MHz | model | model |
| phase margin, 500 / 600 / 700 MHz | 76.5 / 74.5 / 72.1 deg | 73.2 / 69.3 / 63.8 deg | 73.9 / 74.4 / 74.8 deg | at least 55 deg | model | model |
| frequency over offset-loop bandwidth, 500 / 600 / 700 MHz | 14.2 / 24.3 / 40.8 | 19.5 / 39.7 / 97.0 | 16.8 / 22.2 / 27.2 | at least 10 | model | model |
| frequency over slope-loop bandwidth, least of three modes | 8.8e3 | 6.2e3 | 9.3e3 | at least 100 | model | model |
| lock time after reset release, 500 / 600 / 700 MHz | 61.2 / 74.6 / 60.3 us | 64.6 / 58.5 / 52.7 us | 70.9 / 64.1 / 64.6 us | at most 200 us | model (RTL in Icarus around the corner's model) | model |
| integrated jitter, 10 kHz to 50 MHz, estimate | 0.67 ps | 1.61 ps | 0.53 ps | at most 8 ps at ss | model | model, estimate |
| transistor loop locked (two-run method) | 1 | 1 | 1 | 1 | loop | schematic and model |
| cycles per reference period, first transistor run | 7 in every period | 7 in every period | 7 in every period | exactly 7 | loop, first run | schematic |
| realignment of the +100 ps step, first transistor run | 0.65 | 0.57 | 0.72 | | loop, first run | schematic |
| model against transistors after the +100 ps step | 143 % | 140 % | 166 % | at most 20 % | loop, first run and agreement run | schematic and model |
| reference spur, second transistor run | -26.6 dBc | -32.3 dBc | -23.9 dBc | at most -35 dBc with the extracted ring | loop, second run | schematic |
| supply power, second transistor run | 2.41 mW | 2.20 mW | 2.71 mW | at most 5 mW at tt (stretch 3) | loop, second run | schematic |
| in-loop duty of CLK_OUT | 49.6 to 53.1 % | 48.7 to 52.5 % | 50.1 to 54.4 % | 45 to 55 % | loop, second run | schematic |
| CPU of the first / second transistor run | 245 / 172 s | 219 / 171 s | 393 / 370 s | | loop | |

The following table lists the block figures behind the specification's rows and the project's own rows.

| figure | tt | ss | ff | limit | bench | source |
|---|---|---|---|---|---|---|
| band coverage, low end | 322.4 MHz | 245.6 MHz | 445.1 MHz | at most 485 MHz | bands | schematic |
| band coverage, high end | 1806 MHz | 1316 MHz | 2307 MHz | at least 721 MHz | bands | schematic |
| least overlap of adjacent bands | 0.901 | 0.851 | 0.920 | at least 0.25 band | bands | schematic |
| fastest band at VREG 1.45 V | 1672 MHz | 1285 MHz | 2138 MHz | at least 1260 MHz at ss (DR-30) | bands | schematic |
| delay-line span | 2.11 to 4.51 ns | 2.68 to 4.53 ns | 1.79 to 4.72 ns | 2.8 to 4.1 ns inside | vcdl | schematic |
| VREG line sensitivity, VDD 50 mV below and above the corner | 4.00 mV/V | 8.61 mV/V | 4.38 mV/V | at most 10 mV/V | supply | schematic |
| delay-line supply sensitivity, three modes | 0.060 to 0.064 ps/mV | 0.20 to 0.37 ps/mV | 0.084 to 0.100 ps/mV | at most 0.1 ps/mV | vcdl_supply | schematic |
| VREG ripple at 100 MHz, injected ring / 50 mV on VDD | 0.20 / 0.18 mV | 0.16 / 0.14 mV | 0.23 / 0.20 mV | at most 0.4 mV | ldo_ripple | schematic |
| realignment fraction at 100 ps, early / late ring | 0.72 / 0.62 | 0.38 / 0.31 | 0.85 / 0.80 | 0.2 to 0.8 | injection | schematic |
| lock range, low / high | 1.77 / 4.05 % | 1.00 / 2.99 % | 2.38 / 3.16 % | at least 2 % each | injection | schematic |
| slope balance VC3, delta span over 0.5 to 1.3 V | 0.858 V, 6.4 ps | 0.838 V, 12.5 ps | 0.859 V, 7.3 ps | 0.5 to 1.3 V, at least 2 ps | slope | schematic |
| SOUT polarity, right / wrong phase, three modes, and sampling margin | 1 / 0, 227 ps | 1 / 0, 277 ps | 1 / 0, 200 ps | 1 / 0, at least 100 ps | polsense | schematic |
| pump step up / down, tracking | at least 0.59 fC | at least 0.59 fC | at least 0.59 fC | at least 0.5 fC | acc | schematic |
| pump up against down | 42.5 % | 45.9 % | 37.6 % | at most 20 % | acc | schematic |
| pump parasitic residual | 29.4 % | 30.8 % | 44.2 % | at most 10 % of a step | acc | schematic |
| gear ratio | 7.39 to 12.15 | 7.21 to 10.76 | 7.56 to 13.47 | 7 to 9 | acc | schematic |
| ACC3 leakage at 125 C over M3 = 256 periods | 1.97 % | 2.02 % | 1.80 % | at most 10 % of a step | acc | schematic |
| step change with tolerances ten times tighter | 0.00 % | 0.02 % | 0.00 % | under 5 % | acc, acc_tight | schematic |
| 10 fs comparisons that decide with their own sign | 7 of 7 | 7 of 7 | 7 of 7 | 7 | edges | schematic |
| samples that differ from their own edge's decision | 0 of 9 | 0 of 9 | 0 of 9 | 0 | edges | schematic |
| prescaler ratio at 1 GHz | 16 | 16 | 16 | 16 | div16 | schematic |

The logic bench (`python3 -m rtl.bench`, Icarus around the model at the tt parameters, no corner) ran 14 cases with no failed check, and the reset test found no unknown output. LOCK rose 50 to 77 us after reset release or restart in every case that locks, CAL_FAIL was set in the three cases where calibration cannot succeed, and the band-search fault gave 43 failed checks.

The four planted faults of the sign-off run were each caught in the clean-clone run. The band-search comparison inverted in the RTL gave 43 failed checks of the logic bench, the sequencer's band code left without a reset gave 2 unknown outputs in the reset test, the band bank's MSB sized as its LSB put the bands out of order at every corner, and the ACC1 pump mirror at four times its ratio moved the model's frequency-loop bandwidth to 2.6 to 4.0 MHz at every corner, past its 2 MHz limit (at ss, 700 MHz the loop is unstable, with a margin of -6 degrees).

The loop and model figures come from `signoff run signoff/ilcm.toml` in a clean clone of this release (CI's own command). Every model row is met in every mode at every corner. In both transistor runs VREG falls by 3 to 5 mV from its starting state and the free ring runs about 1 % slow, so the lock point drifts by 120 to 150 ps over the run at tt and ff and through a whole ring period at ss. The model's agreement run does not carry that drift, and its comparison with the first run stays open with the settling of the presets. The reference spur of the second transistor run is far from its row, which asks for the extracted ring, and stays open.

The plots are in doc/plots/: the tuning curves of the 16 bands at tt, ss and ff (tuning_curves.png, bench bands, schematic, by `python3 -m mazurka.plot_bands`), the lock transient of the two transistor runs and the settling run at tt (lock_transient.png, loop bench of the clean-clone sign-off run, by `python3 -m mazurka.plot_lock`). Both transistor runs show the output phase moving by about 140 ps over the run while every period holds seven cycles, which is the drift of the falling VREG listed under blocks-supply-settling. The third plot is the phase noise at 700 MHz by source at ss (phase_noise.png, model bench at ss, an estimate from the ring's impulse sensitivity and device noise, by `python3 -m model.plot_noise`).

## 3. Loop bench

The specification asks for the closed loop on transistors at tt, ss and ff, run until its phase error has settled. The whole transistor loop costs about 6 CPU seconds per simulated nanosecond at the tolerances that resolve one accumulator step, so a settling run of several thousand reference periods is out of reach, and the loop bench (`python3 -m mazurka.bench loop`) uses the two-run method of the specification:

1. The block measurements of the corner that the loop needs at 700 MHz are made on transistors (band, VREFC code and VC1 on the free-running ring and its regulator, delay-line code and VC2, VC3 at the slope balance, beta against phase error, pump steps, K_T).
2. The first transistor run simulates the whole loop for eleven reference periods, started in lock in the tracking state with VC1 offset by 20 ACC1 steps and a +100 ps reference step at the fifth edge. The reference-domain logic runs inside it through ngspice's d_cosim with Icarus, started in tracking by the register map's bring-up override, so the pulse gating of ACC2 and ACC3, the gear, the injection enable and the synchronisers act as in the product. The run shows that every period after the first holds exactly N output cycles (counted between boundaries half a ring period from the mean output phase, DR-16), that each DER matches its own detector input measured from the edges, and that each pump moves its control with the sign of its DER. Its integrated phase error after the step is compared with the model's agreement run on the same presets, step and length (loop.step_error_pct).
3. The settling run is the phase-domain model's sign-detector run with every parameter from the block measurements of the same corner (DR-18). It starts at injection-on in the acquisition gear and runs until the LOCK rule or the 150 us attempt timer.
4. The second transistor run starts where the settling run ends, with VC2 corrected by the delay-line error that the first run measured from its own edges, and lasts seven periods with no step (DR-17). Spur, power and in-loop duty come from its last five periods.

`loop.locked` is 1 only when the first run holds the count and every sign and the settling run meets the LOCK rule. The bench prints the CPU seconds of each part.

A third transistor run, outside CI (`make loop-opposite`, tt, 60 periods, schematic), starts the whole loop on the wrong lock point with the sequencer in its injection state. The ring held the wrong point with POL low, and the sequencer dropped injection at its first polarity check as designed. The retry 16 periods later met a free ring that had drifted about 2 % below 700 MHz while every pump was off, slipped cycles and was dropped again, so acquisition was not reached. This stays open (signoff/pending, opposite-phase-run).

## 4. Logic

The reference-domain logic (`rtl/`) is synthesisable SystemVerilog clocked by the buffered reference. It runs power-up, the delay-line trim, band search with the reach test at the end codes, the FLL on VREFC, offset acquisition, injection with the SOUT polarity check and retry, acquisition with all three pumps in the acquisition gear, and tracking with ACC2 and ACC3 pulsed once every M2 and M3 periods. LOCK is asserted when the DIV16 count equals 4N ±1 and DER1 and DER2 are each 25 to 75 % ones over two 64-period windows. Coarse VREFC tracking, loss of lock, the 150 us attempt timer, CAL_FAIL after three attempts or an unreachable target, and a restart on a mode write follow the architecture. The DIV16 count is taken in its own clock domain and crosses by a synchronised window and a held value, and DER1 to DER3 and POL pass two-flop synchronisers. The register map is in `doc/registers.rst`.

The logic bench (`python3 -m rtl.bench`) is cocotb on Icarus. It closes the RTL's loops around the model's plant at the tt parameters of `tests/cases/measurements_tt.json` and checks the sequence, the codes, the gating counts and LOCK in every case, and it runs the reset test, which fails on any unknown output after reset.

## 5. Model

The phase-domain model (`model/`, NumPy and SciPy) carries the detector equations of the architecture with the phase error as a state, three BBPD laws (a sign detector for the agreement and settling runs, the expected sign for lock time, and the linear gain for bandwidth, phase margin and jitter), the measured pump steps with residual and leakage, beta as a curve against phase error and the measured VC1-to-VREG response. The model bench (`python3 -m mazurka.bench model`) measures every block at its corner through the sign-off header and netlist, writes `measurements.json`, and prints the model's rows per mode. Lock time comes from the RTL closed around that corner's model in Icarus, and a cold start that never raises LOCK gives the run's length (400 us) as a lower bound, which fails its row. Every injected run of the block measurements is first run up to its first pulse, and its reference is then moved so that the pulse meets the free ring 0.75 ring periods before a SOUT edge, on the right lock point, because the other lock point of the N1-N2 switch can draw the ring from more than half a period. A run that still locks on the wrong point is repeated with the reference moved by half a ring period, and the bench names it. Parts that need none of each other's results run side by side, four ngspice runs at a time, each on one thread. Jitter and phase noise are estimates from the ring's impulse sensitivity function (48 charge kicks in one transient) and `.noise` at the cycle's bias points, and are labelled so. `model/README.md` describes the equations and inputs.

## 6. Use

The project needs `signoff`, the sign-off tool installed on the design machines, ngspice with the SKY130 kit in `$PDK_ROOT`, Icarus Verilog and Yosys. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, which is printed by the tests.

The transistor loop at the typical corner, its results, and a plot of its lock transient in `doc/plots/lock_transient.png`:

    make setup loop

The tests, as CI runs them (unit tests, `signoff run` on each configuration in `signoff/`, then the open items):

    make setup test

Other targets: `make model CORNER=ss` runs the model bench at one corner, `make logic` runs the logic bench, `make regs` regenerates the register views, `make measurements` writes `tests/cases/measurements_tt.json` from a model bench run at tt, `make plots` redraws the tuning curves and the phase-noise plot, `make loop-negative` runs the loop with a -100 ps reference step, and `make loop-opposite` starts the transistor loop on the wrong lock point.

Two clean-clone runs of `.ci/run` on the 8-core design machine took 44 and 58 minutes, the second on this release (it ended SIGNOFF OPEN, exit 0): 26 to 28 s of unit tests, 1724 and 2436 s for the sign-off spec check (the loop bench at ff being the longest item) and 864 and 1013 s for the four faults, of which the ACC1 fault reruns the whole model bench at every corner. The same decks took up to 45 % more CPU time in the second run. That is above the specification's 30-minute aim, and it stands in signoff/pending. The block measurements run their independent parts side by side, four ngspice runs at a time, each on one thread. They took 13 to 17 CPU minutes a corner in the model bench, and the loop bench's two transistor runs 7 to 13 CPU minutes a corner.

## 7. Repository

The repository is laid out as in the following table.

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level ilcm.spice |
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

Every Python package that the specification names (NumPy, SciPy) is served by the package registry, and none was replaced. cocotb, matplotlib and pytest come from the same registry.
