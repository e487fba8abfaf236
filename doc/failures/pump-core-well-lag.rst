Pump core well lag
==================

In the first whole-circuit sign-off run the function bench reported ``well_forward_mv`` of 675 and 678 mV at tt and 489 and 497 mV at ff_hot (SEL low and high), so ``works`` was 0 although start-up, regulation and recovery were otherwise inside their limits. At ff_hot with SEL high the peak fell 16 ns after EN rose, on the first edges from rest; after the load step the figure was 254 mV.

Each shared n-well was charged through two selectors of 2 um. On the first edges a plate rises by a whole supply within a nanosecond from a well that sits near VDD, and the small selector, whose gate is the falling plate, could not lift the well capacitance in time.

The selectors are now 8 um (two fingers), which adds about 1 % of a flying capacitor to each plate.
