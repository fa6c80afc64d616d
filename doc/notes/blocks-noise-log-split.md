# Block measurements: a solver note split a printed noise figure

At ff the ring-noise part stopped with "a bias point gave no noise current" (model bench, ff), although all thirty .noise analyses had run. In the log, the line of the nineteenth figure ended in the middle of its number, where ngspice's note on dynamic gmin stepping, written to stderr, landed inside the buffered stdout. The figures are now read from the noise plots and printed after the last analysis, when no solver note follows. The same deck, rerun from the ff folder that way, gave all thirty values.
