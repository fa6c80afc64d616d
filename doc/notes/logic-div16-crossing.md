# logic: DIV16 counts stayed unknown after reset

In the first closed-loop run of the logic (Icarus, with a behavioural ring written for that run only, mode 7) every DIV16 count read 0, so the delay-line trim, band search and FLL all ran on zero counts and the sequence ended in CAL_FAIL. The DIV16-domain flops had an asynchronous reset whose release was synchronised to DIV16, and their count was handed over by a toggle. DIV16 is stopped while RST_N is low, so in simulation these flops never saw a reset edge, the toggle stayed unknown, and every window ended on the counter's time-out.

The DIV16-domain flops now have no reset and are loaded only from the window, and the reference domain takes the held count once the echo of the window has risen and fallen again through its own two-flop synchroniser. Unknown values leave the DIV16 domain within three DIV16 edges of the first window, and a stopped DIV16 still ends each window on the time-out with a count of 0. The same run then reached LOCK at 53.5 us, and the counter's unit test reads 112, 80 and 23 counts for 700 MHz, 500 MHz and a delay-line ring in 256-period windows, with a stopped divider in between.
