Runs and their cost
===================

Sign-off runs
-------------

The README, the datasheet and the pending list quote the sign-off run that ``.ci/run`` made on a clean clone of 6f0bd1b, with eight runs sharing eight cores. Its whole-circuit benches simulate Magic's extraction of the drawn pump core, with the fingers of each transistor joined by ``layout/fingers.py``, and the schematics of ``core_wells`` and the other blocks. The sign-off runs of 62ee061, 21c0a5e, 5178682 and 71f78d0, which the design review quotes for earlier revisions, simulated the schematic of the pump core with wire loads typed in from an earlier extraction; the README of 0d99801 gives their figures.

Every whole-circuit run ran through in its first attempt. The function, 200 uA regulate and enable decks take steps of at most 0.1 ns, and the no-load regulate deck carries a time-step guard that holds the step to 0.1 ns across bursts and decisions and lets it grow to 10 ns between them. All run through ``benches/rerun.py``, which reruns a deck that ngspice stops with a shorter busy step (see the note on the whole-circuit time step).

Cost of a run
-------------

Each run is a single-threaded ngspice. The table gives the analysis time that ngspice reported, summed over the attempts, and the accepted time points of the attempt that ran through, in the sign-off run of 6f0bd1b.

.. list-table::
   :header-rows: 1

   * - Run
     - tt, SEL low / high
     - ss_cold, SEL low / high
     - ff_hot, SEL low / high
   * - function, 2.5 us
     - 5.5 min, 31,519 / 6.2 min, 33,848
     - 8.1 min, 36,009 / 9.1 min, 39,337
     - 4.5 min, 28,859 / 5.0 min, 30,456
   * - regulate at 200 uA, 1.3 us
     - 2.9 min, 16,066 / 3.2 min, 17,231
     - 3.9 min, 18,530 / 4.6 min, 20,563
     - 2.3 min, 14,935 / 2.4 min, 15,693
   * - regulate with no load, 28 us, with the time-step guard
     - 2.5 min, 11,804 / 2.3 min, 11,942
     - 2.3 min, 15,019 / 2.6 min, 16,396
     - 2.3 min, 13,833 / 2.9 min, 17,454
   * - enable at 200 uA, 2.0 us
     - 6.4 min, 25,144 / 7.0 min, 26,322
     - 8.5 min, 28,921 / 8.8 min, 30,161
     - 6.0 min, 23,202 / 3.3 min, 23,998
   * - model bench, its transistor-level regulate runs at 200 uA, 1.3 us
     - 5.1 min, 16,066 / 5.2 min, 17,231
     - 6.7 min, 18,530 / 7.4 min, 20,563
     - 3.9 min, 14,935 / 4.4 min, 15,693
   * - model bench, its model runs of 20 us at 200 uA
     - 0.13 min, 207,202 / 0.15 min, 228,506
     - 0.20 min, 204,765 / 0.15 min, 214,062
     - 0.14 min, 217,255 / 0.14 min, 215,211

The time points are the same in every run of the same deck, but the analysis times vary with the machine's load: in the sign-off run of 0c8c3d8, whose decks and circuits are those of 6f0bd1b, each run took 0.65 to 1.11 times its time above, with the same time points. The whole sign-off run of ``signoff/pump.toml`` took 20.4 minutes on 8 cores, that of ``signoff/pump_core.toml`` 1.2 minutes, and the whole of ``.ci/run`` 23.0 minutes. Runs over the plan's 5 CPU minutes stand in the pending item whole_circuit_cpu_time.

Block benches
-------------

Block benches on the schematic, from ``make BENCH CORNER=...`` on the circuits of 34bb040, whose comparator, ring and phase generator this revision keeps. The pump_core bench's figure predates the drawn core; the core's own rows on its extraction are in the README.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - pump_core, 200 uA, pump always running, VBOOT with SEL high / low
     -
     - 2.849 / 2.795 V
     -
   * - comparator, delay on the rising / falling tap ramp
     - 5.70 / 14.48 ns
     - 5.49 / 13.95 ns
     - 6.45 / 14.76 ns
   * - comparator, input hysteresis, idle current
     - 4.50 mV, 6.1 uA
     - 4.70 mV, 5.1 uA
     - 2.40 mV, 7.8 uA
   * - phase, last edge after RUN falls, worst edge into 6 pF
     - 0.72 ns, 0.97 ns
     - 0.95 ns, 1.25 ns
     - 0.60 ns, 0.89 ns
   * - phase, leakage of five phase generators and the parked ring
     - 2.0 uA
     - 2.1 uA
     - 6.9 uA

The rising comparator delay misses the plan's 4 ns at every corner (see the note on the comparator rising delay and the pending item comparator_rising_delay). The crossings of the corners are recorded in ``doc/crossings.rst``.
