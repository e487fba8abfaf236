Runs and their cost
===================

Sign-off runs
-------------

The README, the datasheet and the pending list quote the sign-off run that ``.ci/run`` made on a clean clone of d2aa34c, with eight runs sharing eight cores. Every figure of that run that is not the model's, and every time-point count of its whole-circuit decks, equals that of the run of 6f0bd1b, which earlier documents quote; the model bench changed between the two. Its whole-circuit benches simulate Magic's extraction of the drawn pump core, with the fingers of each transistor joined by ``layout/fingers.py``, and the schematics of ``core_wells`` and the other blocks. The sign-off runs of 62ee061, 21c0a5e, 5178682 and 71f78d0, which the design review quotes for earlier revisions, simulated the schematic of the pump core with wire loads typed in from an earlier extraction; the README of 0d99801 gives their figures.

Every whole-circuit run ran through in its first attempt. The function, 200 uA regulate, enable and model-bench step decks take steps of at most 0.1 ns, and the no-load regulate deck carries a time-step guard that holds the step to 0.1 ns across bursts and decisions and lets it grow to 10 ns between them. All run through ``benches/rerun.py`` or its attempts, which rerun a deck that ngspice stops with a shorter busy step (see the note on the whole-circuit time step).

Cost of a run
-------------

Each run is a single-threaded ngspice. The table gives the analysis time that ngspice reported, summed over the attempts, and the accepted time points of the attempt that ran through, in the sign-off run of d2aa34c.

.. list-table::
   :header-rows: 1

   * - Run
     - tt, SEL low / high
     - ss_cold, SEL low / high
     - ff_hot, SEL low / high
   * - function, 2.5 us
     - 4.5 min, 31,519 / 5.1 min, 33,848
     - 6.5 min, 36,009 / 7.6 min, 39,337
     - 3.6 min, 28,859 / 4.0 min, 30,456
   * - regulate at 200 uA, 1.3 us
     - 2.3 min, 16,066 / 2.5 min, 17,231
     - 3.4 min, 18,530 / 4.1 min, 20,563
     - 1.8 min, 14,935 / 2.2 min, 15,693
   * - regulate with no load, 28 us, with the time-step guard
     - 1.8 min, 11,804 / 1.7 min, 11,942
     - 2.2 min, 15,019 / 2.3 min, 16,396
     - 1.8 min, 13,833 / 2.4 min, 17,454
   * - enable at 200 uA, 2.0 us
     - 7.7 min, 25,144 / 8.1 min, 26,322
     - 9.4 min, 28,921 / 9.7 min, 30,161
     - 6.8 min, 23,202 / 3.1 min, 23,998
   * - model bench, transistor-level step deck, 1.5 us
     - 6.2 min, 17,943 / 6.6 min, 18,963
     - 7.7 min, 20,278 / 8.6 min, 22,274
     - 5.1 min, 16,855 / 5.7 min, 17,510
   * - model bench, pump bench (ring, phase generators and core), 0.97 us
     - 5.7 min, 17,664 / 6.3 min, 19,736
     - 5.0 min, 15,145 / 5.3 min, 16,462
     - 5.6 min, 17,608 / 6.1 min, 19,530
   * - model bench, static deck (divider and frozen core), 1 us
     - 1.3 min, 10,014 / 1.1 min, 10,014
     - 1.2 min, 10,014 / 1.2 min, 10,014
     - 1.2 min, 10,014 / 1.1 min, 10,014
   * - model bench, the model's step deck, 1.5 us
     - 0.6 s, 15,940 / 0.6 s, 17,085
     - 1.2 s, 15,361 / 1.2 s, 16,302
     - 0.6 s, 16,346 / 0.6 s, 16,228

The time points are the same in every run of the same deck, but the analysis times vary with the machine's load: in a run of the model bench alone at tt (``signoff sim signoff/pump.toml model --corner tt``) the pump bench took 2.4 and 2.8 minutes and the transistor-level step deck 2.4 and 2.6 minutes. In the sign-off run of 0c8c3d8, whose decks and circuits are those of 6f0bd1b, each whole-circuit run took 0.65 to 1.11 times its time in the run of 6f0bd1b, with the same time points. The whole sign-off run of ``signoff/pump.toml`` took 19.5 minutes on 8 cores, that of ``signoff/pump_core.toml`` 1.1 minutes, and the whole of ``.ci/run`` 22.9 minutes. The sign-off run of 016684a, before the model sent its delivering bit, gave the same fitted parameters and every other figure, and five differences of the model from the transistors that were at most 0.1 mV apart from those of d2aa34c: model_agreement 14.29 mV at ff_hot (14.18), model_ripple 4.47 mV at ss_cold (4.48), model_duty 2.18 points at ff_hot (2.18), and model_supply 2.39 and 0.75 % at tt and ss_cold (2.39 and 0.73). Runs over the plan's 5 CPU minutes stand in the pending item whole_circuit_cpu_time.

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
