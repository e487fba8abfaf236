Comparator sweep convergence
============================

The comparator bench finds the static trip points with a dc sweep of the tap in 0.05 mV steps, up and then down. At each trip the solution jumps to the other branch of the hysteresis, the last point is a poor start, and ngspice's Newton iteration stops at its default limit of 50 for a dc sweep point. Gmin and source stepping then failed too, and ngspice wrote the point unconverged, so the measurement refused the sweep because the tap did not run up. This stopped the comparator bench at ss, 125 C and 1.08 V, a crossing of the corners, and at ff_hot with the first stage at ten times its idle current, where the tap read 0.790 V at a source of 0.8003 V.

The bench now raises the limit to 500 iterations (``option itl2=500``). The sweeps at tt, ss_cold and ff_hot give the same trip points, delays and currents as before, and the one at ss, 125 C and 1.08 V runs through (rising delay 7.30 ns, falling delay 19.90 ns with the first-cut comparator).
