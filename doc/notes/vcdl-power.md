# vcdl: power above the 0.3 mW budget

The line draws 0.36 mW at 700 MHz at tt (code 3, VC2 0.9 V), of which about 25 uW is bias and the rest is the switched capacitance of about 150 fF (12 cells with their inverters, the mux and the 10 fF load). Shrinking the lvt PMOS switch, the restoring inverters and the inverters between cells cut it to 0.30 mW, but with the currents lowered to restore the range the line swallowed pulses at code 7, VC2 0.4 V at ss and ff. The larger devices were kept, and the power stays open.
