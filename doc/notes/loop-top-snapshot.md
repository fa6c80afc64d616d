# Loop: top level and cells out of step during a run

The loop bench at tt stopped in its first transistor run with "Too many parameters for subcircuit type bias" (and the same for vrefdac and ldo). The sign-off tool copies the cells into the run folder when the run starts, while the decks included circuits/ilcm.spice itself. The top level gained the VREF port of the new reference during the twelve minutes of block measurements, so the decks of the whole loop met the new instance lines with the old cells.

`mazurka.spice.Setting` now copies the top level into the run folder when it is made, and every deck of the run, block decks included, reads that copy, so the top level and the cells of one run are always of the same moment.
