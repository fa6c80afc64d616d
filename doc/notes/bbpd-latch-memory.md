# bbpd: output latch loading that remembered the last decision

With a NAND set-reset latch on OP and ON, the input capacitance of each NAND depended on the state held in the latch, so the trip point moved by 0.1 to 1 ps with the previous decision. A latch set straight from OP and ON through PMOS gates had the same fault through the Miller charge of the gate that was already at its final level. OP and ON now drive only one inverter each, whose outputs are both low during precharge whatever the last decision was, and the latch is driven from these inverters. The previous-decision test in the characterisation deck gives the same trip point within the simulator's resolution.
