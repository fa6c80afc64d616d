# Model: frequency-loop bandwidth at the first ACC1 step

With the first pump's mean tracking step (0.85 fC on 10 pF, 85 uV) and a BBPD sigma of 1 ps, the model gives a frequency-loop bandwidth of 1.88, 2.15 and 2.30 MHz at N = 5, 6 and 7 with 52.5, 49.1 and 47.7 degrees of margin (model, tt typed set). Modes 6 and 7 miss the 2 MHz limit and every mode misses 55 degrees. The margin includes one period of latency, the injection with e as a state and the 20 ns LDO response.

The sizing helper of the model finds 44.1, 38.0 and 35.3 uV for 1 MHz in the three modes, and every mode stays inside 0.5 to 2 MHz from 21.9 to 72.9 uV. One step of 40 uV gives 0.91, 1.05 and 1.13 MHz with 71.8, 69.9 and 69.0 degrees. At the measured charge this is C1 of about 21 pF (0.85 fC a step), or the fine ratio cut by the same factor of 0.47 (from 1/8 to 0.059 at DC). Held at C1 = 10 pF, the step would be 0.40 fC, under the 0.5 fC floor. The BBPD sigma is not measured yet, and the bandwidth moves as 1/sigma (0.57 MHz at 2 ps and 2.18 MHz at 0.5 ps with 40 uV at N = 7), so the step must be set again once the noise estimate gives sigma at each corner.
