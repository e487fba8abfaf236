Pump core under a supply ramp
=============================

A pump core bench that ramped VDD from 0 V to its corner value in 20 ns, to give the operating point a defined state, stopped with "timestep too small" at a stage-1 plate 2.1 ns into the run, with VDD near 0.13 V and the ideal phase sources already at full swing. The PSP models of the kit do not converge there.

The fix is to hold VDD at its corner value from time zero and to use the operating point (with ``rshunt``, see the note on the pump core operating point). A start-up from rest is still exercised, because the function bench holds EN low for 1 us and then starts the pump from whatever state the parked core has reached.
