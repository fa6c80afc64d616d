# acc: replica-level drive on the down pair alone

Third attempt at the up and down mismatch and the parasitic residual. The pump of the gear note kept its up pair, and its down pair was driven from 0 V to a replica level 0.35 V above VSS through make-before-break drivers (see acc: make-before-break drivers and replica rails on both pairs). At tt in bench acc the down step became 0.82 to 0.83 fC at every VC, with a residual under 2 % of a step, and the up and down mismatch fell to 26.0 %, set by the unchanged up pair (0.73 to 0.83 fC).

Two figures got worse. In the x8 gear the down switches carry 8 uA a unit, the common node falls to about 0.15 V and the sinks leave saturation, so the gear ratio fell to 6.3. With the off switch now at VDS up to 0.95 V and its gate at 0 V, gate-induced drain leakage at 125 C rose to about 64 pA, 22.4 % of a step over 256 periods for ACC3. The design was not kept, and the rows stay open with the pump of the gear note (acc_updown 42.7 %, acc_residual 27.9 % at tt). A fix needs a gear path of its own for the down current and an off level that keeps VDG low, for example a cascode between VC and the switch.
