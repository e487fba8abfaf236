Crossings
=========

The block benches run at the crossings of the corners with ``make crossings`` (``signoff run signoff/crossings/crossings.toml``), outside CI. The configuration carries its own corners and rows; every figure below is from the schematic, in the run of ``make crossings`` on revision 5178682.

============================== ======= ==== ====== ===== =====
Corner                         MOS     VDD  Temp   res   cap
============================== ======= ==== ====== ===== =====
ss_hot_low                     ss      1.08 125 C  typ   typ
ss_hot_high                    ss      1.32 125 C  typ   typ
ff_cold_low                    ff      1.08 -40 C  typ   typ
ff_cold_high                   ff      1.32 -40 C  typ   typ
ff_hot_low                     ff      1.08 125 C  bcs   wcs
ss_cold_passives_fast          ss      1.08 -40 C  bcs   wcs
ff_hot_passives_slow           ff      1.32 125 C  wcs   bcs
============================== ======= ==== ====== ===== =====

=========================== ========== ========= ========= ========= ========= ========= ========= =========
Row                          Limit     ss_hot    ss_hot    ff_cold   ff_cold   ff_hot    ss_cold   ff_hot
                                       low       high      low       high      low       pass fast pass slow
=========================== ========== ========= ========= ========= ========= ========= ========= =========
core_margin_high (%)         min 3.33  5.04      30.1      6.73      30.4      5.71      6.89      27.8
core_margin_low (%)          min 8.18  26.3      58.2      29.5      59.0      28.2      27.9      55.6
tap_ramp, worst (%)          min -0.25 0.02      0.02      0.05      0.05      -0.09     0.16      -0.24
comparator_fall (ns)         max 15    **19.9**  **17.1**  12.5      11.0      **17.0**  13.9      14.8
ring_frequency (MHz)         min 120   140.9     154.3     138.5     146.9     138.6     146.0     133.6
phase_freeze (ns)            max 1.5   1.23      0.70      0.62      0.00      0.24      1.09      0.47
=========================== ========== ========= ========= ========= ========= ========= ========= =========

The pump core keeps its margin over the +3-sigma upper trip at every crossing; the least is 5.04 % (2.836 V) with SEL high at ss and 125 C on 1.08 V. The divider's tap reads at most 0.24 % low on the slowest ramp with fast transistors, hot, and slow passives. ``phase_freeze`` reads 0 at ff, -40 C and 1.32 V because no edge followed RUN's fall there.

The comparator bench also gives the rising-ramp delay, which no row holds here: 7.30, 6.85, 5.08, 4.71, 4.47, 5.41 and 6.54 ns in the order of the table, with a hysteresis of 2.9, 5.2, 2.8, 1.6, 2.65, 4.7 and 2.4 mV. Without the higher iteration limit of its dc sweep, the comparator bench stops at ss, 125 C and 1.08 V on an unconverged point (see the failure note on the comparator sweep convergence).

The comparator misses the plan's 15 ns on the falling ramp at 125 C (19.9, 17.1 and 17.0 ns); why the hot crossings are slower than ff_hot (14.8 ns) has not been studied. At 200 uA the extra 5 ns lets VBOOT fall some 7 mV more before the pump restarts, which the droop and ripple rows have room for. The falling ramp is decided at the idle current, which the row comparator_idle holds to 8 uA and which already reads 7.81 uA at ff_hot. Three attempts, on the comparator bench on copies of the comparator so changed:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Falling delay, ss 125 C 1.08 V / ff_hot
     - Idle current at ff_hot
     - Hysteresis at ff_hot
   * - follower sinks at half a unit idle instead of a quarter
     - 17.7 / 11.6 ns
     - 9.25 uA
     - 1.15 mV
   * - the same with the second-stage mirrors at half their current (0.5u/0.5u)
     - 18.5 / 12.5 ns
     - 8.66 uA
     - 1.10 mV
   * - tail of five units idle instead of four, with the second-stage mirrors at half their current
     - 20.3 / 15.3 ns
     - 8.80 uA
     - 2.70 mV

None reaches 15 ns at the hot crossings, and each takes the idle current past the row's 8 uA, so the first cut stays and the row stands as a listed miss (``signoff/pending``, crossings).
