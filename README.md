# mazurka-clock

mazurka-clock is an injection-locked clock multiplier (ILCM) on SKY130 for the transmit side of a die-to-die link. It multiplies a 100 MHz CMOS reference by 5, 6 or 7 and forwards a 500, 600 or 700 MHz clock from a 1.8 V supply. Each rising reference edge becomes a narrow pulse that drives an NMOS switch between two opposite-phase nodes of a five-stage inverter ring, so the ring is realigned to the reference once per period. A triple-point calibrator (frequency, phase offset and slope) keeps the free-running ring period at one Nth of the reference period, so the realignment, and with it the reference spur, stays small.

## 1. Block diagram

Blocks in capitals run at the ring rate and are transistors. The reference-domain logic that sets their codes is not built yet.

```
REF_CLK > REFBUF > PULSEGEN ─ PULSE ─┬─> RING (5 lvt inverters on VREG, N1-N2 injection switch, slope from VC3)
                                     │      ▲ VREG           │ N5
           VREFDAC ─ VREFC ─> LDO ───┘      │ BANDBANK       LVLSHIFT ─ SOUT ─┬─> OUTBUF > CLK_OUT
                         VC1 ─┘                                               ├─> VCDL ─ SVCDL ─> BBPD ─ PD
                                     EDGESEL (E0..E4 windows) <─ PULSE, SOUT  ├─> DIV16
                                     3 x DFF on PD ─> DER1 DER2 DER3          │
                                     ACCPULSE ─> ACC1 ─> VC1, ACC2 ─> VC2 (VCDL), ACC3 ─> VC3 (RING)
```

Each leaf block is one SPICE subcircuit in `circuits/`, on kit devices with junction areas and estimated wire loads. `circuits/ilcm.spice` connects them and is included by the benches. Behavioural stand-ins for bring-up are kept in `behavioural/` and are never part of a signed-off netlist.

## 2. Results

The figures below come from the schematic (no block is drawn yet). Each names the bench and corner that made it. A figure that the settling run of the loop bench gives comes from a behavioural loop fitted to that corner's transistor benches, and says so.

The following table lists the figures at the typical corner (1.80 V, 27 C). Block figures come from `signoff sim signoff/ilcm.toml BENCH --corner tt`. Loop figures come from the loop bench's own code (`mazurka/loop.py`) run at tt through `mazurka/behavioural.py` with every block on transistors, which builds the same model header and block netlist as the sign-off tool. The presets and the transistor run were made in two sittings of that code, the second after the supply start was changed. Every figure comes from the schematic.

| figure | value | limit | bench, corner |
|---|---|---|---|
| free-running ring at the presets | 699.7 MHz | 700 MHz | loop, presets, tt |
| ring K_T at 700 MHz | 2393 ps/V | | loop, presets, tt |
| presets: band, VREFC code, delay-line code | 7, 21, 3 | | loop, presets, tt |
| PULSE to E0 | 838 ps | about half a ring period | loop, presets, tt |
| slope shift delta over VC3 0.4 to 1.4 V, no zero crossing (VC3 preset 1.34 V) | 0.22 to 0.02 ps | | loop, presets, tt |
| output frequency, whole transistor loop | 698.7 MHz | 700 MHz | loop, transistor run, tt |
| cycles per reference period, whole transistor loop | 7 in every period | exactly 7 | loop, transistor run, tt |
| DER against its own detector input (beyond 30 ps), pump step against its DER | 0 wrong of 6, 0 wrong | 0 | loop, transistor run, tt |
| realignment fraction after the +100 ps step | 0.50 | | loop, transistor run, tt |
| delay-line error left by the presets | -15.7 ps | | loop, transistor run, tt |
| supply power, last 5 periods | 2.24 mW | at most 5 mW (stretch 3) | loop, transistor run, tt |
| reference spur, last 5 periods | -39.8 dBc | at most -35 dBc (stretch -40) | loop, transistor run, tt |
| lock rule met, settling run | from period 128 | | loop, settling run (behavioural fit), tt |
| loop.locked (two-run method) | 1 | 1 | loop, tt |
| CPU time of the transistor run (11 periods) | 537 s | | loop, transistor run, tt |
| realignment fraction, early / late ring | 0.36 / 0.61 | 0.2 to 0.8 | injection, tt |
| charge per pulse up, tracking | 0.78 to 0.82 fC | at least 0.5 fC | acc, tt |
| charge per pulse down, tracking | 0.72 to 1.08 fC | at least 0.5 fC | acc, tt |
| up against down step | 31.5 % | at most 20 % | acc, tt |
| parasitic residual per pulse | 25.1 % of a step | at most 10 % | acc, tt |
| gear ratio | 13.5 to 18.3 | 7 to 9 | acc, tt |
| step change with tolerances ten times tighter | under 0.03 % | under 5 % | acc and acc_tight, tt |
| samples that differ from their own edge's decision | 0 of 9 | 0 | edges, tt |
| VREG ripple at 100 MHz, injected ring / 50 mV on VDD | 0.47 / 3.56 mV | 0.4 mV | ldo_ripple, tt |
| delay-line span | 1.95 to 4.69 ns | 2.8 to 4.1 ns inside | vcdl, tt |
| output duty cycle, 12 mismatch samples | 48.46 to 50.35 % | 45 to 55 % | buffer, tt |
| injection pulse width | 185.6 ps | about 180 ps | pulse, tt |
| prescaler ratio at 1 GHz, power at 700 MHz | 16, 77.9 uW | 16 | div16, tt |

A sign-off run of the same loop code in a clean clone (`signoff run signoff/ilcm.toml`, verdict SIGNOFF FAIL only on the prescaler row and the tolerance goals, both now listed as open) gave at tt locked = 1, 698.7 MHz with seven cycles in every period, no wrong detector or pump sign, beta 0.50, 2.24 mW and -39.5 dBc, with 652 s of CPU for the presets and 482 s for the transistor run. At ss the same run held six or seven cycles a period and ended at 698.9 MHz, so it did not lock, and lock_corners stays open.

`make loop-negative` (reference step of -100 ps, every block on transistors, tt) printed locked = 1, seven cycles in every period, no wrong sign, beta 0.51, 2.24 mW and -35.4 dBc over the last five periods (DR-10).

The spur above is taken over the last five of eleven transistor periods, while the frequency loop is still pulling out the 20-step VC1 offset and a 15.7 ps delay-line error, and it comes from the schematic. The specification's spur row asks for the settled loop with the extracted ring, so it stays open. The lock transient of this run is plotted in doc/plots/lock_transient.png (made by `python3 -m mazurka.plot_lock`).

## 3. Loop bench

The specification asks for the closed loop on transistors, run until its phase error has settled. The whole transistor loop (about 800 MOSFETs) costs about 6 CPU seconds per simulated nanosecond at the tolerances that resolve one accumulator step, so 250 reference periods would take about four CPU hours a corner. The loop bench therefore uses the two-run method of the specification:

1. Presets are found on transistors at the corner: the band code, the ring supply for 700 MHz, the VREFC code and VC1 on the free-running ring and its LDO, the delay-line code and VC2 on the delay line with its loads, and the VC3 balance on the injected ring.
2. The transistor run simulates the whole loop for eleven reference periods, the ten after the first started in lock from the tracking state, with VC1 offset by 20 steps and a +100 ps reference step at the fifth reference edge (trap, at most 100 steps a ring period, KLU). It shows that every period holds exactly seven output cycles, that each DER matches its own detector input measured from the edges, and that each accumulator moves its control with the sign of its DER.
3. The settling run is an edge-level behavioural loop (`mazurka/settle.py`) fitted to the presets and to the transistor run (ring gain, realignment fraction, delay-line slope and offset, slope shift). It runs 250 periods from the same start and applies the lock rule over the last two 64-period windows.

`loop.locked` is 1 only when the transistor run holds exactly seven cycles in every period after the first, shows the right sign of every correction, and the settling run locks. The settling run is fitted to the transistor run, so it is run only when the transistor run holds the count. Power and the transistor-run spur come from the last five periods of the transistor run, and power is given only when the count holds.

On one core at tt the presets took about 11 CPU minutes and the 11-period transistor run 537 s, so one corner takes about 20 minutes. The settling run takes under a second. The transistor run starts its bias, DAC and LDO from the node voltages that they reach under the free-running ring, because from a DC point with the ring held still the LDO needs longer than the run to take up the ring's current (doc/notes/loop-vreg-drop.md).

## 4. Use

The project needs `signoff`, the sign-off tool installed on the design machines, and ngspice with the SKY130 kit in `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, which is printed by the tests.

The transistor loop at the typical corner, its results, and a plot of its lock transient in `doc/plots/lock_transient.png`:

    make setup loop

The tests, as CI runs them (unit tests, `signoff run` on each configuration in `signoff/`, then the open items):

    make setup test

`make loop-negative` runs the loop bench with a -100 ps reference step instead. `make behavioural` runs the loop bench with the behavioural blocks of `behavioural/`. On those blocks at tt it printed locked = 1, with seven cycles in every period of its short run and no wrong detector or pump sign in 29 checked samples (behavioural run, not a sign-off figure). The transistor blocks were then put in together rather than one at a time.

## 5. Repository

The repository is laid out as in the following table.

| folder | contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level ilcm.spice |
| behavioural/ | behavioural blocks for bring-up |
| benches/ | block testbenches (plain ngspice decks) |
| mazurka/ | loop bench, measurements, settling run, plot |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | unit tests of the measurements; test inputs in tests/cases/ |
| doc/ | design review table, design notes, plots |

Every Python package that the specification names (NumPy, SciPy) is served by the package registry, and none was replaced.
