Comparator rising delay
=======================

With its first stage at four times the idle current while RUN is high, the comparator bench on the schematic gives a delay of 5.70, 5.49 and 6.45 ns on the rising tap ramp of 1.3 mV/ns at tt, ss_cold and ff_hot, against the plan's 4 ns. A run of the bench at tt with the internal nodes saved shows where it goes: the latch nodes take 4.3 ns from the moment the tap passes the upper trip point until they cross, and the second stage and the output inverters take 1.5 ns more. Near its trip point the latch's loop gain is close to one, so it regenerates slowly, at a rate set by the load and follower currents against the latch and load-gate capacitance.

The attempts below were run on the comparator bench (``signoff sim``, at the three corners of ``signoff/pump.toml`` and at the crossings of ``signoff/crossings/crossings.toml``) on copies of the comparator so changed. The run current is the comparator's supply current while RUN is high, at tt. Where a ripple is given, it comes from the regulate bench at ff_hot, 200 uA and SEL high on the schematic, 91.4 mV with the first cut.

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
     - kept
   * - tail 24 more units while RUN is high
     - 5.27 ns at tt
     - 4.75 mV at tt
     - 54 uA
     - the follower sinks then limit the fall of the load gates
   * - second-stage mirrors twice as wide
     - 5.68 ns at tt
     - 4.50 mV at tt
     - 46 uA
     - no gain, and 0.5 uA more idle current
   * - tail 24 and follower sinks six quarters more while RUN is high
     - 4.91 / 4.92 / 5.56 ns
     - 4.25 / 1.60 mV
     - 57 uA
     - ripple 78.3 mV; at ff, 125 C and 1.08 V the hysteresis grows to 8.5 mV, and at ss, 125 C and 1.08 V the bench's dc sweep writes an unconverged point even at 500 iterations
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
     - see below; dropped
   * - the same with cascodes of 6 um instead of 2 um
     - 5.38 / 4.93 / 4.27 ns
     - 3.40 / 2.15 mV
     - 80 uA
     - the falling delay grows to 16.4 to 17.2 ns at the three corners, and RUN still stays high at ff, 125 C and 1.08 V
   * - tail 24 and sinks six quarters more, with cascodes of 4 um
     - 5.35 / 5.03 / 5.75 ns
     - 4.05 / 1.45 mV
     - 57 uA
     - the falling delay grows to 15.3 to 16.0 ns; dropped
   * - tail 48 and follower sinks twelve quarters more
     - 4.38 ns at tt, 3.14 ns at ff_hot
     - 3.20 / 2.15 mV
     - 102 uA
     - the dc sweep wrote an unconverged point at the upper trip at ss_cold, and RUN did not hold high before the rising ramp at ss, 125 C and 1.08 V; dropped
   * - tail of 36 units at half the length, 18 fingers of 2u/0.5u
     - 4.96 ns at tt
     - 3.65 mV at tt
     - 48 uA
     - a short device at the diode's gate voltage carries less than twice the current; dropped

The first stage at ten times its idle current (tail 36 and nine quarters more) went through a whole sign-off run of ``signoff/pump.toml`` on the schematic. It met every row that the first cut meets and lowered the ripple at 200 uA to 56.2 and 58.1 mV at tt and to 76.7 and 70.1 mV at ff_hot (SEL low and high), against 65.9, 62.9, 88.1 and 91.4 mV. It cost 40 uA more supply current at tt, 200 uA and SEL low, where the efficiency fell from 50.5 to 47.6 %, and the model's agreement at ff_hot from 8.5 to 15.3 mV; after a RUN edge on the bench at tt NBIAS moved by up to 23 mV and returned within 1 mV after 127 to 147 ns, against 17 mV and 74 to 96 ns. The crossings then showed the fault: at ff, 125 C and 1.08 V RUN stayed high with the tap 10 mV above VREF. With 20 uA a side the cascodes, whose gates sit at VDD, need about 0.59 V, which leaves the input pair 60 mV of drain-source voltage; the pair falls into triode, the latch nodes stand within 12 mV of each other and the comparator cannot decide. Wider cascodes give the pair its headroom back only by loading the latch nodes, which the falling delay pays for.

A faster comparator therefore needs a first stage with more headroom at 1.08 V, such as cascodes biased below VDD, which is a new design of the block. The first cut stays, and the plan's 4 ns stands in the pending list (comparator_rising_delay) with the attempts above.

A regulate run at ff_hot, 200 uA and SEL high with the reservoir doubled to twelve units and the first-cut comparator gave a ripple of 76.2 mV; it would take some 33,000 um2 more of MIM, and was not kept.
