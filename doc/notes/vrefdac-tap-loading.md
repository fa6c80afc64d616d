# vrefdac: ladder current loads the reference taps

The first ladder used a 250 kohm unit on a 14 uA tap string. The current that the ladder draws from the taps changes with the code, so the taps moved by several millivolts between codes and the DNL reached -0.9 LSB at the 15 to 16 transition (tt, static sweep of all 64 codes). The ladder unit was raised to 1 Mohm and the string to 20 uA, which brought the DNL to within +-0.23 LSB. The output filter capacitor was reduced to 0.16 pF so the ladder output still settles well inside 1 us.
