# div16: prescaler ratio taken from edge times

The divider bench took the time between two rising output edges and divided it by the input period. At ss it printed a ratio of 15.9998 at 1 GHz, although the divider never lost or gained an input edge. The quotient carried the interpolation error of two threshold crossings on the slow output edges, so a whole-number row could not be met by a working divider.

The bench now counts the rising input edges at the divider pin between the second and third rising output edges. The ratio is therefore a whole number, and a divider that drops or adds an edge shows as 15 or 17. The div16 bench prints a ratio of 16 on both inputs at 300 MHz and 1 GHz at tt, ss and ff (schematic).
