Comparator rising delay
=======================

With its first stage at four times the idle current while RUN is high, the comparator bench on the schematic gave a delay of 5.70, 5.49 and 6.45 ns on the rising tap ramp of 1.3 mV/ns at tt, ss_cold and ff_hot, against the plan's 4 ns. A run of the bench at tt with the internal nodes saved shows where it goes: the latch nodes take 4.3 ns from the moment the tap passes the upper trip point until they cross, and the second stage and the output inverters take 1.5 ns more. Near its trip point the latch's loop gain is close to one, so it regenerates slowly, at a rate set by the load and follower currents against the latch and load-gate capacitance.

The attempts below were run on the comparator bench (``signoff sim signoff/pump.toml comparator``) on copies of the comparator so changed; the run current is the comparator's supply current while RUN is high, at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Rising delay, tt / ss_cold / ff_hot
     - Hysteresis, tt / ff_hot
     - Run current
     - Outcome
   * - first cut: tail 4 units idle and 12 more while RUN is high, follower sinks one quarter unit idle and three more
     - 5.70 / 5.49 / 6.45 ns
     - 4.50 / 2.40 mV
     - 34 uA
     -
   * - tail 24 more units while RUN is high
     - 5.27 ns at tt
     - 4.75 mV at tt
     - 54 uA
     - the follower sinks then limit the load gates' fall
   * - second-stage mirrors twice as wide
     - 5.68 ns at tt
     - 4.50 mV at tt
     - 46 uA
     - no gain, and 0.5 uA more idle current
   * - tail 24 and follower sinks six quarters more while RUN is high
     - 4.91 / 4.92 / 5.56 ns
     - 4.25 / 1.60 mV
     - 57 uA
     - ripple at ff_hot, 200 uA, SEL high 78.3 mV against 91.4 mV
   * - tail 24 and follower sinks four units (sixteen quarters) more
     - 4.65 ns at tt, 4.96 ns at ff_hot
     - 3.55 / 1.40 mV
     - 62 uA
     - the sinks outgrow the tail and the level shift takes the hysteresis
   * - tail 36 and follower sinks six units more
     - 4.31 / 4.52 / 4.01 ns
     - 3.30 / 1.60 mV
     - 87 uA
     - as above
   * - tail 36 and follower sinks nine quarters more, the ratio of the first cut
     - 4.60 / 4.75 / 4.36 ns
     - 3.85 / 1.65 mV
     - 80 uA
     - kept; ripple at ff_hot, 200 uA, SEL high 70.1 mV
   * - tail 48 and follower sinks twelve quarters more
     - 4.38 ns at tt, 3.14 ns at ff_hot
     - 3.20 / 2.15 mV
     - 102 uA
     - the bench's dc sweep wrote an unconverged point at the upper trip at ss_cold, and RUN did not hold high before the rising ramp at ss, 125 C and 1.08 V; dropped
   * - the kept tail of 36 units at half the length, 18 fingers of 2u/0.5u
     - 4.96 ns at tt
     - 3.65 mV at tt
     - 48 uA
     - a short device at the diode's gate voltage carries less than twice the current; dropped

The first stage now runs at ten times its idle current while RUN is high: 36 more tail units and nine more quarter-unit follower sinks, so that the level shift keeps the shape it has when idle. The idle current does not change, nor the falling delay by more than 0.03 ns. The cost is 46 uA more while the pump runs at tt, about 1 % of the supply current at 200 uA, a smaller hysteresis at ff_hot, and a slower IBIAS node: after a RUN edge on the bench at tt NBIAS now moves by up to 23 mV and returns within 1 mV after 127 to 147 ns, against 17 mV and 74 to 96 ns. None of the attempts reaches 4 ns at every corner, so the plan's target stands in the pending list (comparator_rising_delay) with the kept figures.

A regulate run at ff_hot, 200 uA and SEL high with the reservoir doubled to twelve units and the first-cut comparator gave a ripple of 76.2 mV; it would take some 33,000 um2 more of MIM, and was not kept.
