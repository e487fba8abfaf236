Design review
=============

The plan of the pump was reviewed twice by reading and hand calculation, before any circuit existed, and the first cut was reviewed once from its netlists, run logs and waveforms. The table keeps each finding with its failing case, its severity, the fix that the design carries and the run that covers it. Every figure comes from the schematic, with the kit's junction areas and the estimated wire loads; nothing has been drawn or extracted yet. Only the case of the first-cut review that the design has taken up so far is in the table; the others (whole-circuit run time, start-up overshoot, supply decoupling and slow-corner margin) stand in the pending list. Block-bench figures come from ``signoff sim signoff/pump.toml BENCH --corner CORNER`` (``make BENCH CORNER=...``); whole-circuit figures come from ``signoff run signoff/pump.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - DR-1
     - At ss_cold the cross-coupled switches see only the plate swing less the stage gain, about 0.93 V against a 0.78 V threshold. With 1.4 pF flying capacitors the transfers stop short and the 2.7 V range sits near 2.5 V.
     - critical
     - The ring runs at 150 MHz in both ranges, the flying capacitors are 2.0 pF, and the switches are sized from the end-of-transfer gate drive: 24 um input NMOS and 72 um output PMOS (see the note on the pump core switch width).
     - pump_core bench at ss_cold and 200 uA in both ranges; rows vboot_mean, function and droop at ss_cold
     - pump_core bench, ss_cold, 200 uA, pump always running, with the rail precharge, well ties and plate pull-downs in place: VBOOT 2.745 V with SEL high and 2.310 V with SEL low; gate drive at the end of a transfer 0.88 V and 0.84 V. Whole circuit: rows vboot_mean, function and droop at ss_cold in the results table of the README.
   * - DR-2
     - The comparator needs about 10 ns on the rising tap ramp (1.3 mV/ns) and 17 ns on the falling one (0.25 mV/ns), so the ripple at ff_hot reaches 106 to 114 mV.
     - critical
     - The comparator is specified by its ramp delays (4 ns rising, 15 ns falling), and its first stage runs at four times its idle current while RUN is high.
     - comparator bench at the three corners; ripple row at ff_hot
     - comparator bench: rising delay 5.70, 5.49 and 6.45 ns at tt, ss_cold and ff_hot, which misses the 4 ns target; falling delay 14.48, 13.95 and 14.76 ns; hysteresis 4.50, 4.70 and 2.40 mV; idle current 6.1, 5.1 and 7.8 uA. Whole circuit: row ripple in the results table of the README.
   * - DR-3
     - Edges already travelling in a NAND-gated ring fire up to eight packets after RUN falls, and an unstarved NAND makes two taps coincide.
     - major
     - Each phase generator freezes its slice within a gate delay of RUN falling and resumes at its tap's next matching level; every ring stage, the NAND too, is starved and equally loaded; the 2.2 V range parks two slices.
     - ring bench and phase bench at the three corners; ripple row
     - ring bench: 151.3, 147.3 and 134.3 MHz at tt, ss_cold and ff_hot, worst tap spacing error 1.0, 0.2 and 1.6 % of the period. Phase bench: latch closed 0.19, 0.29 and 0.14 ns after RUN falls, last edge out of the drivers 0.68, 0.97 and 0.27 ns after it; first edges of two slices after a restart at least 0.56 ns apart. Whole circuit: row ripple in the results table of the README.
   * - DR-4
     - A stage-2 plate stalls 0.7 to 0.8 V above an n-well tied to the stage output, so the p+ drain forward-biases on every packet.
     - major
     - The n-wells of the output PMOS are switched to the higher of the plates (see the second review, case 1), and held at VDD above their plates while the pump is disabled (DR-13).
     - function bench figure well_forward_mv, project row well_forward (at most 300 mV)
     - Whole circuit: row well_forward in the results table of the README.
   * - DR-5
     - Drivers sized for 0.4 ns edges at ss_cold leak about 21 uA at ff_hot, and standby reaches 46 uA against 40 uA.
     - major
     - Drivers give about 1 ns edges at ss_cold, divider units are 18 kOhm, the comparator idles at 8 uA or less.
     - standby row at ff_hot; phase bench leakage at ff_hot
     - phase bench at ff_hot with RUN low: the worst phase generator leaks 1.02 uA, and the five with the parked ring draw 7.0 uA; edges 0.96 ns at ss_cold. Whole circuit: row standby in the results table of the README.
   * - DR-6
     - A regulate run at 200 uA as long as the no-load one costs 30 to 50 CPU minutes at ss_cold.
     - major
     - The regulate length depends on the load (3 us under load, to the third burst with none); CI prints the wall time of each configuration.
     - .ci/run wall time; analysis time and time points in each run.log
     - The CPU time of each whole-circuit run is in the README; a run at ss_cold takes well over the 5 CPU minutes of the budget, so that line of the plan is not met and stands in the pending list.
   * - DR-7
     - A non-overlap gap lets a stage conduct backwards, and the power budget left out the switching charge.
     - minor
     - P and PB are complementary and cross near mid-supply; break-before-make stays inside each output inverter.
     - power row and efficiency stretch row at tt; phase bench crossing
     - phase bench: P and PB cross between 47 and 52 % of VDD at the three corners. Whole circuit: rows power and efficiency in the results table of the README.
   * - DR-8
     - With EN low the ring lost its bias and restarted from an arbitrary pattern.
     - minor
     - The IBIAS diode and NBIAS stay alive with EN low.
     - function bench, which starts with EN low for 1 us; comparator bench
     - comparator bench: NBIAS moves by less than 0.4 mV with EN low at the three corners. Whole circuit: row function in the results table of the README.
   * - DR-9
     - The offset budget left out the divider.
     - minor
     - The budget carries the divider, whose units are 1 um wide.
     - offset_sigma row (30 fixed-seed samples at tt) and the goal that adds it to the mean error
     - Whole circuit: row offset_sigma in the results table of the README.
   * - DR-10
     - A 50 pF reservoir cannot be one cap_cmim (rule MIM.g) and cannot lie over the drivers.
     - minor
     - The reservoir is six cap_cmim of 74.5 um square in pump_core.
     - pump_core layout DRC
     - not run: the pump core is not drawn yet
   * - DR-11
     - The device-voltage line of the budget was too low.
     - minor
     - The budget reads 2.4 V for sg13_hv.
     - rating row at every corner
     - Whole circuit: row rating in the results table of the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - At ff_hot in the 2.2 V range a selector that ties each PMOS well to the higher of its plate and the stage output conducts only once the plate is a threshold above the output, so the p+ junction can be forward-biased by about 0.5 V, and no row judged well_forward_mv.
     - major
     - Each stage of a slice has one well shared by its two output PMOS, charged from each plate through a PMOS gated by the other plate. ``works`` is 0 when well_forward_mv exceeds 300 mV, and the project row well_forward holds it under 300 mV at every corner. The case held: with 2 um selectors the first edges from rest reached 675 mV at tt, which DR-13 mends; the first burst after an idle still reaches 321 mV at ff_hot with SEL low, and the row stands in the pending list.
     - function bench, rows function and well_forward
     - Whole circuit: row well_forward in the results table of the README. The first sign-off run gave 675 mV at tt and 497 mV at ff_hot on the first edges from rest; the sign-off run of b1465e3 gave 273 and 204 mV at tt and 321 and 256 mV at ff_hot (see the note on the pump core well lag).
   * - 2
     - The mean and ripple rows bind on the extracted pump core, but the only configuration judges the schematic, so added top-plate parasitics could take the mean out of its band unseen.
     - major
     - Not built yet. The mean and ripple rows stay open until an analog configuration runs the regulate bench with the extracted pump core in the full circuit at every corner; the pending list carries that item.
     - pending item pump_core_analog
     - not run

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - DR-13
     - With EN low the plates of a stage sit at one level and its well floats below them, so on the first edges after EN neither selector conducts until the plates are a threshold apart; the rising plate's p+ drain reached 675 mV against its well at tt.
     - major
     - The pump core takes EN. While it is low, long NMOS pull the plates below their wells and a PMOS tie fed from the inverted EN holds each well near VDD; once EN rises the tie's p+ sits at 0 V and lets go when VBOOT passes the well (see the note on the pump core well lag).
     - function bench figure well_forward_mv, rows function_tt, function and well_forward
     - Sign-off run of b1465e3: well_forward_mv 273 and 204 mV at tt (SEL low and high), so function_tt is met; 256 mV at ff_hot and 174 mV at ss_cold with SEL high. The first edges after EN reach 248 mV at ff_hot with SEL low, but the first burst after a 4 us idle reaches 321 mV there, so the rows function and well_forward stay open; ss_cold with SEL low stopped in ngspice at 1.46 us.
