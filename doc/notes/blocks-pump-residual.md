# Block measurements: a pump with its bias grounded overstates the residual charge

The residual charge per pulse was first measured on a copy of each accumulator whose bias input IB was grounded, driven by its own pulse generator with the same windows and DER. It moved VC by 1.94 fC a pulse in all three pumps (model bench, tt), twice the step itself. With IB grounded the current sources are off, so the switch sources float toward a rail, and the charge on those nodes lands on VC when a switch closes. In the running pump they sit near VC.

The model bench now takes the residual as the part of a step common to up and down pulses, half the difference of the measured up and down steps, so that the model's up and down charges plus the residual reproduce the measured steps exactly. The grounded copy is kept and its figure is recorded as unbiased_residual_c, an upper bound that no model figure uses.
