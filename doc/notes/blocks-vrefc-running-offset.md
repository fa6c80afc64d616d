# Block measurements: the VREFC code moves the running ring less than its DC table

The presets first chose the VREFC code from the DC table, corrected by the offset that a VC1 pair at the DC code showed under the running ring, and set VC1 from the table's step between the two codes. The check at that VC1 ran at 668.7 MHz in mode 7, 573.0 MHz in mode 6 and 482.7 MHz in mode 5 (model bench presets, tt), 4.5 % under each target. Moving from code 29 to code 21 lowers VREG by 56 mV on DC, but under the running ring it lowers it by about 27 mV more, because the ring's pull on VREG changes with the code as well.

The presets now make two checks at the final code. The first corrects VC1 through the fine gain, and the second gives the frequency that is recorded with that VC1, 701.6, 601.2 and 500.8 MHz at tt. Where VC1 moved by 20 mV or more between the checks, their secant replaces the fine gain taken at the DC code.
