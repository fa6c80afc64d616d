# logicbench: one simulator run for all cases

With one Icarus run per case, a cold start at 700 MHz took 10.6 s of wall time, of which only 1.9 s was simulation. Importing the model inside the simulator's embedded interpreter took 8.0 s there, against 1.3 s in python3, and the plant itself ran about 2.7 times slower than outside the simulator. Twelve cases would have spent about two minutes on imports alone.

The bench therefore runs every case inside one cocotb test, each from its own reset, and writes a case that raises into its own folder so the next case still runs. The fourteen cases then took 64 s of wall time on one core (signoff sim, bench logic, tt model). The lock-time run of the model bench starts Icarus once for its single case and takes 11 to 19 s.
