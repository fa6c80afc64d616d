# ldo: second operating point with VREG near VDD

When VREG rises above about VDD - 0.2 V, the source of the VREG input device climbs above the mirror node and that device cuts off. The whole tail current then flows through the VREFC side, which pulls the pass gate down and holds VREG high. The operating-point solver landed in this state for one point of the ff grid (1.89 V, -40 C, 0.5 mA, VREFC 1.26 V). A start-up transient that checks for overshoot into this region has not been run yet.
