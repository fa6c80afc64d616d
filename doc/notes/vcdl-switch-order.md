# vcdl: switches on the rails fought the starved edge

With the input switches next to the rails and the starving devices next to the output, the node between them stayed charged to the rail while the switch was off. On the next edge that charge flowed through the starving device into the output against the edge being driven, which roughly doubled the cell delay at a given current and made it depend on the previous state. The switches were moved next to the output node, so the internal nodes sit at the rails and only share charge once.
