Pump core operating point
=========================

The first pump core bench loaded VBOOT with its full 200 uA from time zero and asked for an initial condition on VBOOT and V1. ngspice's operating point failed in gmin and source stepping, fell back to a transient operating point and dropped the initial condition, so the run started with VBOOT near -13 V.

The cause is that the plates, wells and rails of a charge pump have no DC path that can carry a load: at DC the flying capacitors are open, and the plates and wells are held only by reverse-biased junctions. A DC load pulls VBOOT wherever the junction leakage lets it.

The fix is twofold. Benches bring their load current in after the operating point, never at time zero, and the sign-off configuration sets ``rshunt=1e12`` in its ngspice options, which gives every node a 1 TOhm path to ground (2.7 pA at VBOOT). A 10 GOhm shunt solved more operating points but loaded the 209 inner nodes of the divider string by about 30 nA against its 0.7 uA and moved the regulated mean by about 4 %, so it was dropped again so that the operating point converges and honours the initial conditions.
