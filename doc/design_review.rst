Design review
=============

The plan of the pump was reviewed twice by reading and hand calculation, before any circuit existed; the first cut was reviewed once from its netlists, run logs and waveforms, its repairs once more by hand calculation, the closed corners and the drawn core from a whole sign-off run and extra whole-circuit runs, and the plan revised for them once more by hand calculation, which also covered the model's agreement. The tables keep each finding with its failing case, its severity, the fix that the design carries and the run that covers it. Whole-circuit figures come from ``signoff run signoff/pump.toml`` in the sign-off run of the stated revision: up to 0d99801 on the schematic of the pump core with wire loads typed in from an earlier extraction, and from a56d9d9 on Magic's extraction of the drawn core with ``core_wells`` beside it. Block-bench figures come from ``signoff sim signoff/pump.toml BENCH --corner CORNER`` (``make BENCH CORNER=...``) on the schematic. Figures of the first cut name its revision.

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
     - comparator bench: rising delay 5.70, 5.49 and 6.45 ns at tt, ss_cold and ff_hot, which misses the 4 ns target (a first stage with more current while RUN is high gave 4.4 to 4.8 ns but stopped deciding at ff, 125 C and 1.08 V, and was not kept; see the failure note on the comparator rising delay); falling delay 14.48, 13.95 and 14.76 ns; hysteresis 4.50, 4.70 and 2.40 mV; idle current 6.1, 5.1 and 7.8 uA. Whole circuit: row ripple in the results table of the README.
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
     - function bench, whose EN is low only for its first 20 ns; enable bench, whose EN is low for 0.8 us under 200 uA; comparator bench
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
     - Each stage of a slice has one well shared by its two output PMOS, charged from each plate through a PMOS gated by the other plate. ``works`` is 0 when well_forward_mv exceeds 300 mV, and the project rows well_forward, well_forward_regulate and well_forward_enable hold it under 300 mV at every corner on every whole-circuit bench. The case held: a stage that restarts from its stage output after an idle or with EN high again still takes a plate above its well by more than 300 mV, and those rows stand in the pending list (DR-17, DR-18).
     - function, regulate and enable benches; rows function, well_forward, well_forward_regulate and well_forward_enable
     - The first sign-off run gave 675 mV at tt and 497 mV at ff_hot on the first edges from rest; the sign-off run of 39e5829 gave 154 to 273 mV and 350 mV at ff_hot with SEL low, on the schematic. Sign-off run of 6f0bd1b, extracted core: well_forward_mv 230 to 401 mV on the function bench, 101 to 417 mV regulating and 269 to 551 mV with EN high again; the misses stand in the pending list (DR-17, DR-18).
   * - 2
     - The mean and ripple rows bind on the extracted pump core, but the only configuration judges the schematic, so added top-plate parasitics could take the mean out of its band unseen.
     - major
     - The pump core is drawn and holds only what Magic extracts; ``signoff/pump_core.toml``, of kind analog, runs DRC, LVS and extraction and judges core_output and the margin rows on the extraction, and every whole-circuit bench of ``signoff/pump.toml`` simulates the extracted core with ``core_wells`` beside it (DR-19).
     - rows core_output, core_margin_high and core_margin_low; rows vboot_mean and ripple on every whole-circuit bench
     - Sign-off run of 6f0bd1b: the core rows are met on the extraction (least 7.18 % at ss_cold with SEL high), and on the extracted core in the whole circuit vboot_mean reads -0.15 to 1.55 % and ripple 43.5 to 87.5 mV at every corner.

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
     - Sign-off run of b1465e3: well_forward_mv 273 and 204 mV at tt (SEL low and high), so function_tt is met; 256 mV at ff_hot and 174 mV at ss_cold with SEL high. The first edges after EN reach 248 mV at ff_hot with SEL low, but the first burst after a 4 us idle reaches 321 mV there, so the rows function and well_forward stay open; ss_cold with SEL low stopped in ngspice at 1.46 us. Sign-off run of 34bb040: 273 mV at ff_hot with SEL high; wider selectors lowered the burst after an idle at ff_hot with SEL low only from 335 to 319 mV (see the note), so that case stays open. Sign-off run of 39e5829: 154 to 273 mV at every corner and range but ff_hot with SEL low, where the first burst after an idle reaches 350 mV; function_tt is met, and function and well_forward stay open there.
   * - DR-12
     - Whole-circuit runs took 5.5 to 35 minutes each and six of eighteen stopped on "timestep too small", naming slice 0's stage-1 isolation box.
     - critical
     - Bench economy: EN rises after the operating point at 20 ns, the load steps at 1.5 us and the function run ends at 2.5 us instead of 9 us, the 200 uA regulate run settles 0.3 us and measures 1 us, and the no-load run lasts 18 us and measures its last whole burst cycle. Fewer transistors: the phase generator has 35 instead of 58 (328 PSP transistors instead of 443). Numerics at the cause: the PARK line falls ten times faster through the well ties' threshold, the comparator's boost follows RUN through about 0.1 ns, every whole-circuit run takes steps of at most 0.1 ns, and ``benches/rerun.py`` reruns a run that ngspice still stops with a shorter busy step. The no-load regulate deck carries a time-step guard, an XSPICE oscillator whose breakpoints hold the step to 0.1 ns across bursts and decisions and let it grow to 10 ns between them (see the note on the whole-circuit time step).
     - README, table of run times; pending item whole_circuit_cpu_time
     - Sign-off run of 39e5829: all eighteen whole-circuit runs finish, one of them at its second attempt. The 200 uA regulate runs take 2.0 to 4.9 CPU minutes, but the function runs take 3.8 to 9.6 and the no-load runs 16.4 to 17.6, so the 5-minute budget stays open; the whole sign-off run took 27 minutes on 8 cores. Sign-off run of 62ee061: the no-load runs take 1.1 to 1.4 CPU minutes with the guard, the 200 uA regulate runs 1.8 to 4.3 and the function runs 4.2 to 9.0, so the budget stays open for the four function runs at tt and ss_cold; the whole sign-off run took 14.5 minutes on 8 cores.
   * - DR-14
     - The divider's speed-up capacitors ignored the rhigh units' own capacitance, so the tap read 11 % low on the start-up ramp, VBOOT ran on to 3.06 V at tt and the droop row read 139 mV from a high pre-step mean.
     - major
     - Capacitors of 0.70, 1.27 and 2.50 pF, the same MIM area: the middle one balances the 2.7 V range and the middle and bottom ones in series the 2.2 V range, and the top one reads a little high at ss_cold on the slowest ramp (see the note on the divider ramp lag). The divider bench and the project rows tap_ramp and overshoot.
     - divider bench at the three corners and the crossings; rows tap_ramp, overshoot and droop
     - Sign-off run of 34bb040: tap_ramp at least -0.09 % at the three corners, overshoot at most 2.1 % and droop at most 36 mV where the function runs finished. Sign-off run of 39e5829: overshoot at most 2.3 % and droop at most 50 mV at every corner; see the README.
   * - DR-15
     - The benches fed VDD through 10 mOhm and the macro had no decoupling of its own, while the drivers draw 6 to 8 mA peaks at each edge.
     - major
     - 200 pF of thick-oxide MOS capacitance on VDD inside the macro (``circuits/supply_decap.spice``), which leaks nothing measurable at ff_hot, where thin oxide would have drawn some 75 uA; every bench feeds VDD through 1 Ohm, and the regulate bench prints the peak supply current.
     - regulate bench; rows power and standby
     - Sign-off run of 39e5829: peak supply current 3.8 to 10.8 mA at 200 uA over the corners; standby 8.9 to 18.9 uA with no load; see the README.
   * - DR-16
     - The pump core alone gave only 2.745 V (SEL high) and 2.310 V (SEL low) at ss_cold and 200 uA, under the about 2.79 and 2.38 V that a part with the +3-sigma offset needs to reach its upper trip.
     - major
     - Flying capacitors of 2.8 pF instead of 2.0 pF, and one slice parked in the 2.2 V range instead of two (see the note on the pump core slow-corner margin); the reservoir keeps its six units, with room for eight in the drawn core. The regulate bench prints RUN's duty, and the project rows core_margin_high and core_margin_low hold the core's output at 3.33 and 8.18 % over target.
     - pump_core and core benches; rows core_margin_high, core_margin_low and ripple at ff_hot
     - Schematic core at ss_cold and 200 uA: 2.849 and 2.795 V; extraction of the core without its boxes: 2.894 and 2.825 V. Sign-off run of 39e5829: RUN's duty 46 and 54 % at ss_cold and 200 uA (SEL low and high); ripple 88.1 and 91.4 mV at ff_hot.

Review of the repairs
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R-1
     - Every milliampere added for the slow corner adds to the ff_hot overshoot and ripple, so the reservoir must be sized with the strength.
     - major
     - The reservoir stays at six units after the ripple at ff_hot was measured with the new strength; the drawn core leaves room for two more.
     - ripple row at ff_hot
     - Sign-off run of 39e5829: 88.1 and 91.4 mV at ff_hot (SEL low and high) against 100 mV.
   * - R-2
     - The locked row core_output is a floor that the first-cut core already passed, so it cannot show the repair of DR-16.
     - major
     - Project rows core_margin_high and core_margin_low on the core bench.
     - rows core_margin_high and core_margin_low
     - Met on the extraction of the core without its boxes at the three corners and at every crossing (least 5.04 % at ss, 125 C, 1.08 V, SEL high, on the schematic).
   * - R-3
     - A well resting at its plates still forward-biases by about 0.42 V on the first edge from rest.
     - major
     - The wells rest at VDD through the PARK-fed ties while the plates are pulled below them (DR-13).
     - row well_forward
     - First edges after EN at most 273 mV in the sign-off run of 39e5829 at every corner; the first burst after an idle at ff_hot with SEL low, 350 mV, stays open (DR-13).
   * - R-4
     - A leaner phase generator alone leaves the regulate run at ss_cold at 6 to 14 CPU minutes.
     - major
     - All three levers of DR-12.
     - README, table of run times
     - Held: the leaner phase generator and the bench economy did not close the budget either; see the README and the pending item whole_circuit_cpu_time.
   * - R-5
     - One set of speed-up capacitors balances one range only.
     - minor
     - Wrong for three free capacitors: with the tap switch closed the middle capacitor sets the ratio and with it open the middle and bottom in series do, so both ranges balance; the top capacitor then sets the residual on the high side (DR-14).
     - divider bench
     - tap_ramp met in both ranges at the three corners and the crossings.

Review of the corners and the drawn core
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - DR-17
     - EN taken low for 1 us under 200 uA and high again took the p+ plates 448 mV (tt, SEL high) and 632 mV (ff_hot, SEL low) above their wells, in a sequence that no bench made; the input switches' n+ drains dipped 0.58 V into their p-wells on every packet at ff_hot with SEL low, and the plates rest on that junction while parked.
     - major
     - The enable bench (EN low for 0.8 us under 200 uA, VBOOT drooped by 36 to 49 %, EN high again) with project rows on the return to the band, the peak after EN, the rating and the junctions. ``well_forward_mv`` covers every junction that can inject into the substrate, p+ against its n-well and n+ in the substrate, and ``pwell_dip_mv`` is printed in every whole-circuit deck; the p-wells stay tied to their deep n-wells. Four rest schemes were simulated (see the note on junctions at mode changes); none was kept, because a single plate rest level cannot keep both the rising plate under its well and the falling plate above the substrate while the wells rest at VDD.
     - enable bench; rows enable_back, enable_overshoot, well_forward_enable and rating_enable; figure pwell_dip_mv of every whole-circuit bench
     - Sign-off run of 6f0bd1b, extracted core: VBOOT back in the band 0.083 to 0.59 us after EN rises (limit 2 us), peak 0.28 to 2.05 % over the target, rating 76 to 92.3 %; well_forward_enable 269 to 551 mV, met only at ss_cold with SEL high; pwell_dip_mv at 200 uA 156 to 608 mV, explained in the note on junctions at mode changes. well_forward_enable and plate_rest stand in the pending list.
   * - DR-18
     - Only the function bench computed the device voltages and junctions, so the regulate runs, where the plates swing hardest and the wells idle longest, were never judged; a plate-rest device's drain was expected to pass its rating on the first packets after a long idle at ff_hot.
     - major
     - Every whole-circuit deck saves the plates, wells, phases, V1 and PARK of the five slices, and ``measure/junctions.py`` computes ``stress_pct``, ``well_forward_mv`` and ``pwell_dip_mv`` from them. Project rows rating_regulate, well_forward_regulate, rating_enable and well_forward_enable hold the same limits as the rows on the function bench. The regulate decks start with the wells at their stage outputs, and their junctions are judged from the settling time on.
     - rows rating_regulate and well_forward_regulate at the three corners, both ranges and both loads
     - Sign-off run of 6f0bd1b, extracted core: rating_regulate 75.4 to 92.5 % except 101.9 % at ff_hot with SEL high and no load, where a stage-2 plate reaches 3.36 V against its plate-rest device on the first burst after an idle, as the review expected; well_forward_regulate 101 to 237 mV except after an idle with no load (339 mV at tt with SEL low, 417 and 362 mV at ff_hot) and at ff_hot with SEL low and 200 uA (322 mV). Both rows stand in the pending list, rating_regulate with three recorded attempts (see the note on junctions at mode changes).
   * - DR-19
     - The pump_core configuration failed LVS and extraction on the kit's isolation box, so its three rows had no figure and the whole-circuit benches simulated the schematic with typed-in wire loads.
     - critical
     - pump_core holds only what Magic extracts, with V1 and its ten n-wells as ports labelled in the layout; the schematic-only cell core_wells carries the ten boxes and the eleven n-well junctions; ``make rules`` holds both to the GDS; ``layout/fingers.py`` joins the fingers of Magic's extraction (see the note on the extracted pump core); pump_core has its layout key in the whole-pump configuration.
     - ``signoff run signoff/pump_core.toml`` (DRC, LVS, extraction, rows core_output, core_margin_high and core_margin_low); ``make rules``; every whole-circuit bench
     - Sign-off run of 6f0bd1b: pump_core passes DRC, LVS and extraction (SIGNOFF PASS), and core_output, core_margin_high and core_margin_low are met on the extraction, least 7.18 % at ss_cold with SEL high and 28.4 % with SEL low; every whole-circuit bench simulates the joined extraction.
   * - DR-20
     - The model agreed with the transistors on the mean because any model would: the mean is set by the trip points, and a copy with half the pump's resistance still agreed within 13 mV while its ripple was 98 mV against 63 mV. Its RUN duty at tt was 27 % against 17 % on transistors, its ring start (4.1 ns) and freeze (0.72 ns) were the phase generators' edges alone, its pump line came from ideal phases and met zero at 8.6 V with SEL low, and its supply code stepped by 10 uA against an idle current of 7 to 15 uA.
     - major
     - Every parameter comes from benches at the corner: the pump bench drives the core from the ring and phase generators and gives the burst currents at the band's edges, the open-circuit voltage and the start and stop of a burst; the static deck gives the divider's fast and slow ratios; the comparator bench runs its ramps at the loop's slopes; the supply code is floating. The model bench runs the model and the transistors through a 10 to 200 uA step in both ranges and compares mean, ripple, droop, RUN duty and supply current, and refuses a missing or stale library by name (see the note on model agreement).
     - model bench; rows model_agreement, model_ripple, model_droop, model_duty and model_supply; ``tests/test_model_bench.py`` and ``tests/test_model_sensitivity.py``
     - Sign-off run of d2aa34c, model against the extracted core, worse range at tt, ss_cold and ff_hot: mean 8.41, 3.31 and 14.2 mV; ripple 12.4, 4.48 and 6.84 mV; RUN duty 0.77, 2.19 and 2.18 points; supply current 2.39, 0.73 and 0.85 %; droop 5.48 and 5.92 mV at tt and ss_cold, and 33.2 mV at ff_hot, which stands in the pending list. Open-circuit voltages 3.10 to 3.77 V, each under three times the corner's supply.
   * - DR-21
     - The 200 uA window cut bursts at both ends and the no-load window was the first cycle after start-up.
     - minor
     - Under load the window runs from the first burst end after 0.3 us to the last burst end; with no load it is the last whole burst cycle of a 28 us run, which opens with a burst after a whole idle at every corner (see the note on the regulate burst window). A test record whose fixed window would cut a burst is among the measurement's tests.
     - regulate bench; ``tests/test_regulate.py``
     - Sign-off run of 6f0bd1b: mean VBOOT -0.15 to 0.47 % at 200 uA and 0.39 to 1.55 % with no load, ripple 43.5 to 87.5 mV at 200 uA, over whole burst cycles.
   * - DR-22
     - Comments and documents stated what the runs did not show.
     - minor
     - Corrected from the runs: the reservoir cuts the overshoot by a third; the plates rest 0.55 to 0.61 V below their stage inputs, on the p-well junction; EN is low for the function bench's first 20 ns; the selector width comment gives the well-lag figures; the divider switch is 234 Ohm at ss_cold and moves the tap ratio by 0.02 %.
     - ``circuits/pump_core.spice``, ``circuits/divider.py``, this table
     - The divider switch's resistance is from a dc operating point of the kit's model at ss, -40 C and a 1.08 V gate (164 Ohm at ff, 125 C, 1.32 V).
   * - DR-23
     - Start-up and the 200 uA means were quoted without their load and window.
     - minor
     - The rows name them: 10 uA from EN; 0.3 to 1.3 us, before the divider settles.
     - README results; datasheet electrical characteristics
     - No figure changed.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R-6
     - A p-well switched to the lower plate would be lifted above its deep n-well on each rising edge, into a vertical PNP to the substrate.
     - major
     - Each p-well stays tied to its deep n-well at the stage input, as drawn and as core_wells holds it; ``make rules`` checks the nets of each box.
     - ``make rules``; figure pwell_dip_mv
     - The boxes' p-well and deep n-well nets match core_wells in the GDS. The n+ dip into the p-well is printed by every whole-circuit deck and explained in the note on junctions at mode changes.
   * - R-7
     - With the p-well switched, no rest level would hold it.
     - minor
     - Moot with the p-well on the stage input; the n-wells keep their PARK-fed ties to VDD while parked.
     - function and enable benches
     - No p-well is switched.
   * - R-8
     - core_wells needs the deep n-wells' nets, and nothing checked that a box sits on the right one.
     - major
     - core_wells has VDD, VSS, V1 and the n-well nets as ports, pump_core one port for each drawn net, and ``layout/rules.py`` traces the net of each box's contacts and each n-well with klayout.db's connectivity and compares count, size, nets, area and perimeter, with tests on small drawn cases.
     - ``make rules``; ``tests/test_rules.py``
     - ``make rules``: 10 boxes against 10 instances and 11 n-wells on their nets within 0.0 %, no violation.
   * - R-9
     - An EN-low segment inside the function bench would break its own windows.
     - minor
     - The mode change is a bench of its own, enable, with its own windows; the function bench is unchanged.
     - enable bench
     - Sign-off run of 6f0bd1b: the function bench keeps its windows (start-up 0.15 to 0.67 us, droop 26.7 to 39.9 mV), and the enable bench's own give 0.083 to 0.59 us back to the band.
   * - R-10
     - RUN duty and supply current cannot see a wrong comparator delay: over whole burst cycles the duty is the load current over the pump's, and the ripple mixes the rising delay (about 10 mV/ns at ff_hot) with the falling one (about 1.3 mV/ns).
     - major
     - The model bench also compares the droop after the 10 to 200 uA step, which the delay on a falling tap and the ring's restart set, and the row model_droop holds it; the comparator bench gives that delay at the loop's falling slope.
     - row model_droop; ``tests/test_model_sensitivity.py``
     - A copy of the tt parameters with the delay on a falling tap doubled moves the model's droop by 16.2 mV with SEL high, over the row's 15 mV, and one with the pump's resistance halved moves its ripple by 49 mV and its duty by 8.9 points (``tests/test_model_sensitivity.py``). Sign-off run of d2aa34c: model_droop 5.48 and 5.92 mV at tt and ss_cold and 33.2 mV at ff_hot (see DR-20).
