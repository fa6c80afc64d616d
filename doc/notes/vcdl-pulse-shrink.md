# vcdl: pulses shrank and were swallowed at long delays

At low cell current the starved node of each cell had not reached its rail when the next input edge arrived. The next transition then started from a half-settled level and ended early, so a short pulse became shorter at every cell until the line stopped toggling (700 MHz input, code 7, VC2 0.4 V). Two finisher devices were added to each cell. Once the restoring inverter has switched, they drive the starved node to its rail through the switch that is still on, so every edge starts from the rail.
