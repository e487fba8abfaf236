Comparator load triode
======================

Followers of 1u/0.5u on a 1 uA sink shifted the load gates so far that the loads worked at 0.05 V drain-source, in their linear region. The latch lost its gain, and the hysteresis fell to 0.05 mV in schematic runs at all three corners. At ff_hot the first stage then oscillated with the tail switching, and the supply current, with the load inverters switching, rose to about 100 uA.

The followers are now 4u/0.5u on quarter-unit sinks, which holds the loads at 0.2 to 0.35 V drain-source. The hysteresis is still lowest when hot: the block bench on the schematic gives 2.4 mV at ff_hot against 4.5 mV at tt.
