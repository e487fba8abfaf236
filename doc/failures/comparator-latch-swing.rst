Comparator latch swing
======================

With the diode and cross-coupled PMOS loads on the input pair's drains, the latch node that is off rises to within about 0.1 V of VDD, and it has to fall through about 0.37 V, a PMOS threshold, before the second stage turns. The input ramp alone drives that swing, because near its trip point the latch regenerates only weakly. Schematic runs at tt with the block bench's ramps and a 2 uA idle tail gave 40 ns from the lower trip point to RUN rising at 0.25 mV/ns, and 19 ns from the upper trip point to RUN falling at 1.3 mV/ns.

NMOS source followers now drive the load gates 0.2 to 0.4 V below the latch nodes. The loads then sit at 0.2 to 0.35 V drain-source, and the latch nodes swing about 0.1 V. NMOS cascodes with their gates at VDD keep the input pair's drain capacitance off the latch nodes. With a 4 uA idle tail, the same runs gave 14.5 ns and 5.7 ns.
