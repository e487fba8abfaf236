Pump core well lag
==================

In the first whole-circuit sign-off run the function bench reported ``well_forward_mv`` of 675 and 678 mV at tt and 489 and 497 mV at ff_hot (SEL low and high), so ``works`` was 0 although start-up, regulation and recovery were otherwise inside their limits. At ff_hot with SEL high the peak fell 16 ns after EN rose, on the first edges from rest; after the load step the figure was 254 mV.

Each shared n-well is charged through two selectors. At rest both plates of a stage sit at the same level and the well floats below them, held only by leakage (at tt the stage-1 plates at 0.838 V and the well at 0.574 V). On the first edge one plate rises by a whole supply within about 0.3 ns, and its selector, whose gate is the falling plate, conducts only once the two plates are a threshold apart. Until then the rising plate's p+ drain is forward-biased against the well, and after that the well lags the plate by the selector's drive. Later edges start from a well that already sits at the higher plate, and stay at or under 200 mV.

Widening the selectors from 2 to 8 um did not mend it: a sign-off run with 8 um selectors gave 504 and 493 mV at ff_hot, again 15 ns after EN.

The attempts below were judged on the first 0.25 us of the function bench (EN at 0.1 us, 10 uA load), a shortened copy of the deck run with ``signoff sim`` outside the project, at tt and ff_hot with SEL high unless stated, on the schematic. The figure is the largest forward bias over the five slices, or over slice 0 where marked. One attempt was judged on a pump core bench instead, the core alone started from rest by ideal phase edges through 30 Ohm, as marked.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ff_hot
     - Outcome
   * - well tie from VDD, gated by VBOOT, 2 um selectors
     - 349 mV
     - 448 mV
     - the tie gives the well a head start of only 0.11 V at tt and 0.02 V at ff_hot, because the stage-1 plates rest within 0.14 V of VDD
   * - the same with 6 or 12 um selectors
     - 355 mV
     - 417 to 434 mV
     - the selector turns on late whatever its width
   * - the same with the final drivers at 40 % width (slower edges)
     - 320 mV
     - 396 mV
     - not enough, and it would take strength from ss_cold
   * - phases with a 0.3 ns fall and a 1 ns rise 0.2 ns later, so the falling plate turns the selector on first (pump core bench)
     - 223 mV
     - 245 mV
     - on the pump core bench at ss_cold and 200 uA, VBOOT fell from 2.745 to 2.567 V (SEL high) and from 2.312 to 1.819 V (SEL low), because the overlap lets each stage conduct backwards; dropped
   * - plates pulled towards ground while EN is low, tie from VDD
     - 123 mV on the plates (slice 0)
     -
     - the pump then starts from low rails, the selectors pull the wells below VDD, and the tie's own p+ source at VDD forward-biases by 585 mV; dropped
   * - plates pulled towards ground while EN is low, tie fed from the park signal
     - 468 mV
     - 317 mV
     - the park inverter (0.3 um NMOS) could not sink the ties' current, so PARK rose to 1.45 V after EN, the plate pull-downs stayed on while the pump ran, and the wells were dragged below ground
   * - the same with a 4 um pull-down on PARK and 1 um ties
     - 131 mV
     - 267 mV
     - kept; 121 mV at ss_cold, and 127 and 260 mV with SEL low at tt and ff_hot

The pump core now takes EN and makes PARK, high while the pump is disabled. While PARK is high, four long NMOS per slice (0.3 by 60 um) pull the plates 0.3 to 0.5 V below their wells, and a PMOS tie per well (1 by 1 um, gated by VBOOT) holds the well near VDD. The tie is fed from PARK rather than VDD, so once EN rises its p+ sits at 0 V and a well that the selectors pull below VDD on the way up forward-biases nothing. The function bench lists PARK against each well among the p+ pairs of ``well_forward_mv``, and the plates, wells and ties among the device voltages of ``stress_pct``.

In the sign-off run of b1465e3 the function bench gave 273 and 204 mV at tt (SEL low and high), 174 mV at ss_cold with SEL high and 256 mV at ff_hot with SEL high, so ``works`` is 1 there. At ff_hot with SEL low the first edges after EN reach 248 mV, but the first burst after the pump has idled for about 4 us past its start-up overshoot reaches 321 mV. A weak PMOS from each stage output to its well (0.5 by 4 um, gate on VDD), tried to keep the wells up through such an idle, raised tt with SEL low to 317 mV and was dropped; that case stays open.

After an idle the well of each stage rests at its higher plate: while the slice is frozen the selector on the higher plate stays on and returns any charge above that plate to it. On the first edge of the next burst the falling plate drags the well down through the same selector and through its p+ junction, and the rising plate then outruns the other selector. With 2.8 pF flying capacitors and one slice parked in the 2.2 V range, the function bench at ff_hot with SEL low gave 341 mV on stage 1 of slice 0 at the first burst after a 0.5 us idle (a run by hand to 1 us, with the first-cut phase generator and wire loads), while the first edges after EN reached 263 mV. Wider selectors barely help: 4, 6 and 8 um gave 335, 329 and 319 mV on the burst at 0.40 us, and 6 um cost 8 to 9 mV of VBOOT at ss_cold and 200 uA in both ranges. The selectors stay at 2 um and the row well_forward stands in the pending list at ff_hot with SEL low. A MIM capacitor of 20 by 20 um from each well to its stage output, meant to hold the well through the first edge of a burst, raised the figure at ff_hot with SEL low to 448 mV (the function bench with ``signoff sim`` on a copy of 62ee061 so changed), most likely because the well then follows the rising plate more slowly; it was dropped.

Slower plate edges help only a little. Function runs at ff_hot with SEL low (``signoff sim`` on copies of 5178682, schematic) found the largest forward bias at the first edges of the bursts at 0.42, 1.02 and 1.53 us, each after an idle. The figures were: rising edges of P and PB slowed by narrower turn-on predrivers (0.5 and 0.6 um instead of 0.8 and 0.95 um), 331 mV; falling edges slowed the same way, 344 mV; the slower rising edges with 4 um selectors, 325 mV; the final drivers at 70 % of their width, 327 mV. The slower rising edges also raised ``stress_pct`` from 82 to 86 %. None was kept.
