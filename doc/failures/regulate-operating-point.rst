Regulate operating point
========================

The regulate bench first held EN high from time zero, with initial conditions on VBOOT and V1 near their targets. Its operating point then had to solve a running ring oscillator, and gmin stepping, source stepping and the transient operating point all failed.

EN now rises at 20 ns, after an operating point in which the ring is parked with every tap at a rail. The initial conditions on VBOOT and V1 still apply, so the first burst starts at once.
