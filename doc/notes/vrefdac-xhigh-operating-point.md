# vrefdac: the operating point settled at kilovolts in the xhigh_po ladder

With the tap string fed from the bandgap, the operating point of bias and DAC at tt and 1.80 V (mid code, ngspice op with gmin stepping) put the ladder output L5 at 142 V and L0 at -1570 V, while 1.71 V and 1.89 V gave sane points. The xhigh_po body model scales its resistance by a voltage coefficient that turns negative above about a kilovolt across a short segment, so the solver can close on a point that satisfies the model and nothing physical. The bandgap resistors, the tap string, the R-2R ladder and the buffer bias resistor were moved to res_high_po, which is linear. The ladder unit is now 0.5 Mohm (2R of 1020 um at w 0.35), and all nine points of tt, ss and ff at 1.71, 1.80 and 1.89 V land on the intended operating point. DNL over the 64 codes is -0.29 to +0.45 LSB at tt, ss and ff.
