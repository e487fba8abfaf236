Divider time step
=================

With the 209 rhigh units in the string, a whole-circuit run took 7013 time points for the first 1.1 us, against 1034 with the string replaced by three plain resistors, and the run was about seven times slower. Each unit's r3_cmc model carries its own small capacitance to substrate, so the string's inner nodes have time constants of tens of picoseconds, and with ``reltol=1e-4`` the charge tolerance of those femtofarad nodes set the time step whenever VBOOT moved.

The sign-off options set ``chgtol=1e-13``, ten times the default, which brought the count back to 1027 points with the full string in place. Raising ``reltol`` instead to 1e-3 stopped the ring from starting in the simulation.
