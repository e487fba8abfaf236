Pump core operating point
=========================

The first pump core bench loaded VBOOT with its full 200 uA from time zero and asked for an initial condition on VBOOT and V1. ngspice's operating point failed in gmin and source stepping, fell back to a transient operating point and dropped the initial condition, so the run started with VBOOT near -13 V.

The cause is that the plates, wells and rails of a charge pump have no DC path that can carry a load: at DC the flying capacitors are open, and the plates and wells are held only by reverse-biased junctions. A DC load pulls VBOOT wherever the junction leakage lets it.

The fix is twofold. Benches bring their load current in after the operating point, never at time zero, and the sign-off configuration sets ``rshunt=1e10`` in its ngspice options, which gives every node a 10 GOhm path to ground (0.27 nA at VBOOT; 1e12 left the operating point at ss_cold unsolved) so that the operating point converges and honours the initial conditions.
