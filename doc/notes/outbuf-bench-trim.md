# Buffer testbench VREG trim

The buffer testbench first ran the ring at a fixed VREG of 1.2 V on band 8. The free-running frequency at that point moved between 685 and 737 MHz as the ring was revised, and at ss the ring needed 1.49 V on band 8, above the 1.00 to 1.45 V window. Because the injection only pulls the ring over about 2 %, the ring either failed to lock or was realigned by up to 80 ps every reference period, which distorted one output cycle in seven by 3 % of duty. The testbench now trims VREG by secant steps on short free-running runs until the frequency is within 0.05 % of 700 MHz, as the calibrated loop would hold it, and moves the band by four codes when the trimmed VREG falls outside the window. It fails when no band reaches 700 MHz inside the window.

The first version changed VREG with alterparam and reset. A reset re-reads the netlist, so with the mismatch models loaded every trim step drew a new mismatch sample and the secant did not converge. The sources are now changed with alter, which keeps the sample.
