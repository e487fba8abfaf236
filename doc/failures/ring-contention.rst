Ring contention
===============

The first ring used plain current-starved inverters: each tap drove the next stage's switch devices directly, the starving devices were 8u/1u copies of NBIAS, and a 2u/1u copy of NBIAS fed a 2u/1u PMOS diode for the pull-up bias. A transient of this ring alone on the schematic, with a restorer on each tap, ran at 208 MHz at tt, 156 MHz at ss_cold and 140 MHz at ff_hot. While the slow tap passes mid-supply both switch devices conduct and the two starving currents cancel, so each stage waits until one switch turns off. The delay then follows the thresholds and the balance of the two mirrors: making the PMOS diode 30 % narrower raised ff_hot from 140 to 500 MHz.

Each stage now squares its input with two inverters before the starved inverter, so one switch is off before the other turns on and the tap ramps at the bias current alone.
