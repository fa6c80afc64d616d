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

RESULTS_TABLE

## 3. Loop bench

The specification asks for the closed loop on transistors, run until its phase error has settled. The whole transistor loop (about 800 MOSFETs) costs about 6 CPU seconds per simulated nanosecond at the tolerances that resolve one accumulator step, so 250 reference periods would take about four CPU hours a corner. The loop bench therefore uses the two-run method of the specification:

1. Presets are found on transistors at the corner: the band code, the ring supply for 700 MHz, the VREFC code and VC1 on the free-running ring and its LDO, the delay-line code and VC2 on the delay line with its loads, and the VC3 balance on the injected ring.
2. The transistor run simulates the whole loop for twelve reference periods, started in lock from the tracking state, with VC1 offset by 20 steps and a +100 ps reference step at the fifth period (trap, at most 100 steps a ring period, KLU). It shows that every period holds exactly seven output cycles, that each DER matches its own detector input measured from the edges, and that each accumulator moves its control with the sign of its DER.
3. The settling run is an edge-level behavioural loop (`mazurka/settle.py`) fitted to the presets and to the transistor run (ring gain, realignment fraction, delay-line slope and offset, slope shift). It runs 250 periods from the same start and applies the lock rule over the last two 64-period windows.

`loop.locked` is 1 only when the settling run locks and the transistor run shows the right count and the right sign of every correction. Power and the transistor-run spur come from the last five periods of the transistor run.

LOOP_CPU

## 4. Use

The project needs `signoff`, the sign-off tool installed on the design machines, and ngspice with the SKY130 kit in `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`, which is printed by the tests.

The transistor loop at the typical corner, its results, and a plot of its lock transient in `doc/plots/lock_transient.png`:

    make setup loop

The tests, as CI runs them (unit tests, `signoff run` on each configuration in `signoff/`, then the open items):

    make setup test

`make loop-negative` runs the loop bench with a -100 ps reference step instead. `make behavioural` runs the loop bench with the behavioural blocks of `behavioural/`.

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
