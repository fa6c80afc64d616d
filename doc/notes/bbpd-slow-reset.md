# bbpd: slow 0 decisions through a ratioed latch

A ratioed output latch (NMOS pull-downs against weak cross-coupled inverters) set quickly but reset slowly, because the node that had to rise was pulled up only by a 0.42 um keeper. The 0 decision took 273 ps against 147 ps for the 1 decision at 100 ps from the trip point (tt). Each latch node is now driven both ways, down by one set-reset inverter and up by the complement of the other, and the keepers are long-channel devices that never fight a driver. The two directions now differ by about 30 ps at tt (169 ps and 198 ps).
