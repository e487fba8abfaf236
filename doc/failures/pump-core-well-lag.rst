Pump core well lag
==================

In the first whole-circuit sign-off run the function bench reported ``well_forward_mv`` of 675 and 678 mV at tt and 489 and 497 mV at ff_hot (SEL low and high), so ``works`` was 0 although start-up, regulation and recovery were otherwise inside their limits. At ff_hot with SEL high the peak fell 16 ns after EN rose, on the first edges from rest; after the load step the figure was 254 mV.

Each shared n-well is charged through two selectors. At rest both plates of a stage sit at the same level, so both selectors are off and the well floats near the plates. On the first edge one plate rises by a whole supply within a nanosecond, and its selector, whose gate is the falling plate, conducts only once the two plates are a threshold apart.

Widening the selectors from 2 to 8 um did not mend it: a sign-off run with 8 um selectors gave 504 and 493 mV at ff_hot, again 15 ns after EN, while the rest of that run stayed at or under 219 mV. The selectors are back at 2 um and the fault is still open. The well needs a defined level at rest at or above its plates, for example a weak path from the stage output, before the first edge; until then the rows function and well_forward stand in the pending list.
