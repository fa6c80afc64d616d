# acc: reduced gate swing left the off switches conducting

First attempt at the up and down mismatch and the parasitic residual. Each switch pair was driven between two rails 0.25 V apart, derived from a replica switch, so that both switches stayed saturated and the common node did not move with VC. The off level was only 0.25 V below the on level, and with the switches in moderate inversion at 1 uA a unit that is less than three decades of current. The off switches then carried about 0.45 uA into VC at rest (0.45 mV of drift per 10 ns on 10 pF, bench acc, tt), and the steps read 14 to 36 fC. The off level has to be the far rail, and the pair was driven from rail to replica level in the next attempt.
