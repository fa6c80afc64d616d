# accpulse: delay chain longer than the strobe

The first width chain used 0.5 um inverters and 2 um x 2 um MIM loads. Its delay was about 1 ns, longer than the high time of the strobe (T/2, 0.71 ns at 700 MHz), so the delayed copy of the strobe had not yet risen when the strobe fell. The pulse then started late and was 650 ps wide. The chain now uses minimum-length inverters with 1.2 um x 1.2 um MIM loads (297 ps at tt). The chain delay must stay below T/2 at the slow corner at 700 MHz, which it does (409 ps at ss).
