Ring charge sharing
===================

With restored stages but the starving devices still 8u/1u copies of NBIAS, their drain junctions were as large as the tap's own load. Each switch edge shared that charge with the tap, which jumped by 0.4 to 0.6 V at once, so the ring no longer waited for the starved ramp. A transient of the ring alone on the schematic, with a restorer on each tap, ran at 556 MHz at tt, 256 MHz at ss_cold and 879 MHz at ff_hot.

The starving devices now mirror two local diodes (a 0.6u/1u PMOS and a 0.3u/1u NMOS) fed from one copy of NBIAS. At about 8 uA they are 5u and 2.5u wide, and the jump is 0.1 to 0.3 V.
