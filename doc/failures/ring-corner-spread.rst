Ring corner spread
==================

With restored stages, local bias diodes, and the pull-up bias fed by a 2u/1u copy of NBIAS, a transient of the ring alone on the schematic, with a restorer on each tap, ran at 164 MHz at tt, 118 MHz at ss_cold and 180 MHz at ff_hot. The two restoring gates took about 40 % of each stage's delay at tt, and that part nearly doubled at ss_cold. The starved ramp did not make up for it: the copy of NBIAS works at a higher drain voltage than the 1 uA diode, which raised its current by about 30 % at tt but only 10 % at ss_cold.

The copy is now 2u/2u, twice the diode's length. In weak inversion a longer device gains current when cold or slow and loses it when hot or fast: at a 0.5 V drain the operating point of a 4u/2u copy gave 2.14 uA at tt, 2.66 uA at ss_cold and 1.82 uA at ff_hot, where a 2u/1u copy gave 1.20, 1.12 and 1.29 uA. The first inverter of each restorer is also 0.3 um long. The ring bench on the schematic now gives 151 MHz at tt, 147 MHz at ss_cold and 134 MHz at ff_hot.
