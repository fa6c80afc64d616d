# Loop: the whole loop ran at 749 MHz at ss outside sign-off

The whole transistor loop with its logic, built by `mazurka/behavioural.py` with every block on transistors at ss and started from the presets that the loop bench had found at ss in sign-off (band 3, VREFC code 31, delay-line code 0), ran at 749.3 MHz. The count held seven or eight cycles a period, and the delay line was 87.3 ps short of two target periods instead of the 7.2 ps that the sign-off run measured.

The cause was the model header. `behavioural.py` wrote `.lib sky130.lib.spice ss`, whose section holds typical resistors and capacitors, while the sign-off corner ss takes high resistors and capacitors. The band bank and the delay line's loads are MIM capacitors, so both ran fast.

`behavioural.py` now writes the header as the sign-off tool does, from the kit's process, resistor and capacitor files of each corner (ss with high and ff with low passives). With that header the same run at ss held seven cycles in every period at 699.1 MHz, with a delay-line error of -7.2 ps.
