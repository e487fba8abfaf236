wlpump datasheet
================

wlpump is a regulated word-line boost pump for the embedded gain-cell DRAM of an IHP SG13G2 microcontroller. It raises the core supply VDD (1.08 to 1.32 V) to VBOOT, 2.2 V with SEL low and 2.7 V with SEL high, and holds the mean of VBOOT within 5 % of its target at loads of 0 to 200 uA into 100 pF from -40 to 125 C.

A rhigh divider feeds a fraction of VBOOT, set by SEL, to a continuous-time comparator with hysteresis that compares it with the 0.8 V reference VREF. While VBOOT is below its band the comparator raises RUN, which starts a current-starved five-stage ring oscillator. Each ring tap drives a phase generator, and each phase generator drives one slice of a five-slice, two-stage cross-coupled pump through tapered drivers. The taps lie a tenth of a period apart, so VBOOT receives ten small charge packets per ring period. When RUN falls each phase generator freezes its slice within a gate delay and resumes it at its own tap's next matching level. With SEL low one slice is parked. A 50 pF MIM reservoir sits on VBOOT and 200 pF of thick-oxide decoupling on VDD.

Block diagram
-------------

::

    VREF ---------+
                  v
    IBIAS --> +------------+  RUN   +----------+  T0..T4  +---------------+  P0/PB0..P4/PB4  +-----------+
    EN -----> | comparator |---+--->| ring_osc |--------->| phase_gen x 5 |----------------->| pump_core |--+--> VBOOT
              +------------+   |    +----------+          +---------------+                  +-----------+  |
                  ^     NBIAS  +--------------------------> RUN     ^ SEL                         ^ EN      |
                  | TAP    (NBIAS also to ring_osc)                                                         |
              +---------+                                                                                   |
    SEL ----->| divider |<----------------------------------------------------------------------------------+
              +---------+

Ports
-----

===== ========= ================= ==========================================================
Port  Direction Level             Function
===== ========= ================= ==========================================================
VDD   supply    1.08 to 1.32 V    core supply
VSS   ground    0 V               ground and substrate
VBOOT output    2.2 or 2.7 V      boosted rail, 0 to 200 uA, 100 pF external load
VREF  input     0.8 V             reference
IBIAS input     1 uA into the pin bias current
EN    input     VDD logic, static enables the pump; low parks it with its wells at VDD
SEL   input     VDD logic, static range select, low for 2.2 V, high for 2.7 V
===== ========= ================= ==========================================================

Operating conditions
--------------------

=================================== ===================================================
Condition                           Range
=================================== ===================================================
supply VDD                          1.08 to 1.32 V, fed through 1 Ohm of grid
temperature                         -40 to 125 C
load on VBOOT                       0 to 200 uA, with 100 pF
reference and bias                  VREF 0.8 V through 1 kOhm, IBIAS 1 uA
corners                             tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, rhigh and HBT wcs, MIM bcs), ff_hot (ff, 1.32 V, 125 C, rhigh and HBT bcs, MIM wcs)
=================================== ===================================================

Electrical characteristics
--------------------------

Every figure in this table comes from the sign-off run ``signoff run signoff/pump.toml`` that ``.ci/run`` made on a clean clone of revision d2aa34c; every figure that is not the model's equals that of the sign-off run of 6f0bd1b. The whole-circuit figures simulate Magic's extraction of the drawn pump core, with ``core_wells`` and the other blocks as schematics; the offset, tap and comparator figures come from the schematics of the divider and comparator, and the model agreement rows compare the real-number model with the extracted core. Minimum and maximum are taken over the three corners and, where the row names no range, both ranges and loads; typical is tt. Figures that miss their limit stand in ``signoff/pending`` (see Open items).

====================================================== ============== ====== ===== ===== =======================
Row and conditions                                     Limit          Min    Typ   Max   Where min and max are
====================================================== ============== ====== ===== ===== =======================
mean VBOOT error, 200 uA, 0.3 to 1.3 us, SEL low (%)   -5 to 5        -0.106 0.359 0.468 ss_cold, ff_hot
mean VBOOT error, 200 uA, 0.3 to 1.3 us, SEL high (%)  -5 to 5        -0.149 0.237 0.237 ss_cold, tt
mean VBOOT error, no load, SEL low (%)                 -5 to 5        0.634  0.956 1.55  ss_cold, ff_hot
mean VBOOT error, no load, SEL high (%)                -5 to 5        0.389  0.708 0.998 ss_cold, ff_hot
mean VBOOT error with 3-sigma offset, worst case (%)   at most 5                   3.31  goal of the run
offset sigma, output-referred, SEL low (%)             at most 1.667         0.571       tt, 30 samples
offset sigma, output-referred, SEL high (%)            at most 1.667         0.587       tt, 30 samples
ripple, 200 uA, SEL low (mV)                           at most 100    44.6   66.1  85.1  ss_cold, ff_hot
ripple, 200 uA, SEL high (mV)                          at most 100    43.5   65.2  87.5  ss_cold, ff_hot
ripple, 200 uA, stretch (mV)                           at most 50     43.5         87.5  missed at tt and ff_hot
start-up, EN to within 5 % of 2.7 V, 10 uA load (us)   at most 5      0.154  0.268 0.670 ff_hot, ss_cold
droop, 10 to 200 uA step in 10 ns, SEL high (mV)       at most 120    26.7   39.9  39.9  ff_hot, tt
overshoot after EN, both ranges (%)                    at most 5      -0.269       2.17  ss_cold, ff_hot
back in band after EN low under 200 uA (us)            at most 2      0.083        0.592 ff_hot, ss_cold
overshoot after EN low under 200 uA (%)                at most 5      0.281        2.05  ss_cold, ff_hot
standby supply current, no load (uA)                   at most 40     8.94         20.2  ss_cold, ff_hot
supply power, 200 uA, SEL low, tt (mW)                 at most 1.8           0.887
efficiency, 200 uA, SEL low, tt, stretch (%)           at least 45           49.8
device voltage over its kit rating (%)                 at most 100    75.4         101.9 ss_cold, ff_hot (unmet)
forward bias of a junction into the substrate (mV)     at most 300    101          551   ss_cold, ff_hot (unmet)
divider tap error on start-up ramps (%)                at least -0.25 -0.094 0.056 0.305 ff_hot
comparator idle current (uA)                           at most 8      5.07   6.10  7.81  ss_cold, ff_hot
model agreement, mean VBOOT at 200 uA (mV)             at most 30     3.31   8.41  14.2  ss_cold, ff_hot
model agreement, ripple at 200 uA (mV)                 at most 15     4.48   12.4  12.4  ss_cold, tt
model agreement, droop after the step (mV)             at most 15     5.48   5.48  33.2  tt, ff_hot (unmet)
model agreement, RUN duty at 200 uA (points)           at most 5      0.771  0.771 2.19  tt, ss_cold
model agreement, supply current at 200 uA (%)          at most 10     0.733  2.39  2.39  ss_cold, tt
====================================================== ============== ====== ===== ===== =======================

The device voltage and the junction rows are judged on every whole-circuit bench: the function bench from rest, the regulate benches from their settling time on, and the enable bench from EN's fall on. The pump starts, regulates and recovers from the load step (the row function) at tt in both ranges and at ff_hot with SEL high; at ss_cold and at ff_hot with SEL low only its junction figure misses. Forward bias beyond 300 mV comes where a stage restarts with its well at the stage output, after an idle or when EN rises again under load, and at ss_cold on the first edges from rest, where a falling plate takes the n+ drain of its rest device below ground. The input switches' n+ drains dip below their p-wells by up to 608 mV on each packet at ff_hot (``pwell_dip_mv``); that junction's current stays between the stage input and the plate.

The start-up row comes from the function bench, whose load is 10 uA from EN; a start-up under 200 uA takes longer. The mean errors at 200 uA come from the regulate bench over the whole burst cycles between 0.3 and 1.3 us, with EN rising at 20 ns and VBOOT starting 1 % under its target. In that window the divider's tap has not settled: EN's kick on the tap and the slow excess of the speed-up capacitors (the slow time of the model's fitted parameters, 0.85 to 1.65 us) still decay and hold the tap above its dc level, so VBOOT regulates low there, and the settled mean lies higher at ff_hot.

Supply current and decoupling
-----------------------------

The figures come from the same sign-off run, on the extracted core, with VDD fed through 1 Ohm.

========================================= ============ ============ ============
Supply current                            tt           ss_cold      ff_hot
========================================= ============ ============ ============
mean at 200 uA, SEL low / high (uA)       739 / 797    906 / 1041   704 / 753
peak at 200 uA, SEL low / high (mA)       7.82 / 6.60  3.99 / 3.63  12.0 / 9.99
RUN's duty at 200 uA, SEL low / high (%)  16.7 / 17.5  41.5 / 46.7  9.57 / 12.6
standby, SEL low / high (uA)              10.6 / 11.5  8.94 / 10.1  18.1 / 20.2
========================================= ============ ============ ============

The macro carries 200 pF of thick-oxide MOS capacitance between VDD and VSS, sized from the charge of one clock edge of the phase drivers (about 5.4 pC) to keep the dip at each edge near 27 mV; its gate current is counted in the standby figure.

Area
----

Only the pump core is drawn. Its layout (``make layout``) covers 171,250 um2 with the five slices, their isolation boxes, the six reservoir units and room for two more. In the sign-off run of d2aa34c it passes the kit's DRC, LVS against ``circuits/pump_core.spice`` and extraction, and the project's own LU.b, wide-line spacing and ``core_wells`` check. The isolation boxes and the n-well junctions, which Magic does not extract, are in ``circuits/core_wells.spice``, whose boxes and wells ``make rules`` holds equal to the GDS. The divider, comparator, ring oscillator and phase generators are not drawn.

.. image:: plots/pump_core_layout.png

Curves
------

Start-up in both ranges at tt, from the function bench of the same sign-off run (extracted core):

.. image:: plots/startup.png

The load step from 10 to 200 uA at each corner with SEL high (extracted core, same run):

.. image:: plots/load_step.png

Ripple at 200 uA with SEL high (extracted core, same run):

.. image:: plots/ripple.png

EN low for 0.8 us under 200 uA and high again at each corner with SEL high, from the enable bench (extracted core, same run):

.. image:: plots/enable.png

Mean VBOOT and efficiency against load current at tt, from ``make curves`` (extracted core, the regulate bench at 0, 50, 100, 150 and 200 uA; the runs under load on revision a56d9d9, whose loaded regulate deck 6f0bd1b and d2aa34c keep, and those with no load on 6f0bd1b). Each point is taken over whole burst cycles: under load from the first burst end after 0.3 us to the last, and with no load over the last whole cycle of a 28 us run.

.. image:: plots/load_curve.png

Real-number model
-----------------

``model/wlpump.sv`` is a real-number SystemVerilog model of the regulated pump. Verilator compiles it (``make model``) and ngspice runs it through the XSPICE d_cosim model inside the subcircuit ``wlpump_model`` (``model/wlpump_model.spice``), whose ports are those of ``wlpump``. The model exchanges codes with ngspice, and the load, the capacitance on VBOOT and the divider's resistance stay in ngspice as elements of the deck and the subcircuit:

========================= ========= =====================================================================================
Signal                    Direction Code
========================= ========= =====================================================================================
VBOOT                     in        10 bits, 3.2 mV a step, full scale 3.27 V
VDD                       in        10 bits, 2 mV a step
EN, SEL                   in        one bit each, against half of VDD
RUN                       out       one bit, driven at VDD
delivering                out       one bit, high while the pump delivers; the subcircuit multiplies the pump current by it
pump current into VBOOT   out       10 bits, 5 uA a step
supply current from VDD   out       10 bits, floating: 0.5 uA x mantissa (7 bits) x 2 to the exponent (3 bits), up to 8.1 mA
========================= ========= =====================================================================================

The supply code resolves the idle current of 8 to 16 uA within 0.25 uA. The model reads its parameters from the file named by ``WLPUMP_PARAMETERS`` and refuses a file with a missing, unknown, repeated or unparsable entry. The model bench refuses to run without the library or with one older than ``model/wlpump.sv``, and fails on ngspice's warning that d_cosim could not load it. The delivering bit guards against an output event that ngspice drops without a warning, which twice left a bit of the pump code set in 1 ms records (see the note on the model through d_cosim).

================== ==============================================================================================
Part               Equation
================== ==============================================================================================
divider            TAP = ratio(SEL) x VBOOT + two excesses; at each change of VBOOT the fast excess steps by (fast_ratio - slow_ratio) and the slow one by (slow_ratio - ratio) times the change, and they decay with fast_time and slow_time
comparator         RUN rises delay_rise(SEL) after TAP falls below trip_down and falls delay_fall(SEL) after TAP rises above trip_up
ring               the pump delivers from ring_start(SEL) after RUN rises until freeze(SEL) after RUN falls
pump               2 x slices(SEL) packets per ring period, each holding I(VBOOT), linear through (low_v, low_a) and (high_v, high_a) and from there to zero at open_v, with VBOOT scaled by supply_v / VDD and I by VDD / supply_v
supply             supply_idle, plus supply_running(SEL) + supply_gain(SEL) x I while the pump delivers
================== ==============================================================================================

The model bench (``benches/model.py``) takes every parameter from benches that it runs at the corner on the netlists that the sign-off passes it, the extracted pump core among them:

============================================ =================================================================================================
Parameters                                   Bench
============================================ =================================================================================================
ring frequency                               phase bench
divider ratio, resistance, capacitance       static deck: VBOOT held, then ramped by 0.1 V in 10 ns, divider alone and beside the frozen core
fast and slow ratios and times               static deck: the tap's excess over the dc ratio 5 and 30 ns after the ramp and at 0.4 and 0.99 us
low_v, low_a, high_v, high_a                 pump bench: ring, five phase generators and pump core with VBOOT forced; the second of two 20 ns bursts, 60 ns apart, at 0.97 and 1.03 of the target
open_v                                       pump bench: the line through the running currents at 1.03 of the target and at 2.7 x VDD
ring_start, freeze                           pump bench: the second burst at the target; the first packet's place and the charge after RUN falls, at the burst's current
supply_running, supply_gain                  pump bench: the supply charge of the three bursts against their current, plus the comparator's extra current while RUN is high
supply_idle                                  comparator bench's idle current, and the pump bench's supply before its burst at the target with SEL high
trip_up, trip_down                           comparator bench, dc sweeps
delay_rise, delay_fall                       comparator bench with its tap ramps at the slopes that the pump and a 200 uA load give at the corner
============================================ =================================================================================================

The parameters that the model bench fitted in the sign-off run that ``.ci/run`` made on a clean clone of d2aa34c, on the extracted pump core and the schematics of the other blocks:

========================================= ================= ================= =================
Parameter                                 tt                ss_cold           ff_hot           
========================================= ================= ================= =================
trip_up / trip_down at the tap (V)        0.80193 / 0.79743 0.80192 / 0.79722 0.80103 / 0.79862
delay_rise, SEL low / high (ns)           11.6 / 12.5       11.2 / 11.9       12 / 13          
delay_fall, SEL low / high (ns)           4.87 / 5.06       6.41 / 7.37       4.94 / 5.12      
ring frequency (MHz)                      152.5             147.1             137.1            
ring_start, SEL low / high (ns)           1.85 / 2.16       1.41 / 1.75       1.24 / 1.52      
freeze, SEL low / high (ns)               3.32 / 2.26       3.33 / 3.53       2.03 / 1.69      
divider ratio, SEL low / high             0.36351 / 0.29624 0.36345 / 0.29620 0.36353 / 0.29630
fast ratio, SEL low / high                0.4260 / 0.3395   0.4276 / 0.3405   0.4227 / 0.3374  
fast time, SEL low / high (ns)            49.1 / 56         61.1 / 73         33.5 / 35.5      
slow ratio, SEL low / high                0.3864 / 0.3117   0.3814 / 0.3083   0.3912 / 0.3150  
slow time, SEL low / high (us)            1.23 / 1.48       1.36 / 1.65       0.85 / 0.985     
divider resistance, SEL low / high (MOhm) 3.77 / 3.41       5.47 / 4.95       2.25 / 2.04      
capacitance on VBOOT, SEL low / high (pF) 51.2 / 54.3       46 / 47.2         57.2 / 64.6      
pump, SEL low: low_v, low_a (V, mA)       2.134, 1.146      2.134, 0.478      2.134, 1.798     
pump, SEL low: high_v, high_a (V, mA)     2.266, 1.100      2.266, 0.466      2.266, 1.704     
pump, SEL high: low_v, low_a (V, mA)      2.619, 1.200      2.619, 0.482      2.619, 1.787     
pump, SEL high: high_v, high_a (V, mA)    2.781, 1.036      2.781, 0.358      2.781, 1.623     
open_v, SEL low / high (V)                3.513 / 3.428     3.292 / 3.104     3.771 / 3.733    
supply_idle (uA)                          9.12              8.23              15.8             
supply_running, SEL low / high (mA)       0.805 / 1.4       0.456 / 1.07      0.623 / 1.73     
supply_gain, SEL low / high               2.98 / 2.74       3.49 / 2.61       3.11 / 2.64      
========================================= ================= ================= =================

The bench then runs the model and the transistors (``benches/model_step.sp`` and ``benches/model_step_transistors.sp``) in both ranges: VBOOT starts 1 % over its target with 10 uA of load, EN rises at 20 ns, the load steps to 200 uA in 10 ns at 200 ns and holds for 1.3 us. The droop is taken from the mean over the 50 ns before the step, and the mean, ripple, RUN duty and mean supply current over the whole burst cycles from the first fall of RUN 0.3 us after the step to the last. In the same run:

=========================== ================================ ================================ ================================
Figure, model / transistors tt                               ss_cold                          ff_hot                          
=========================== ================================ ================================ ================================
mean VBOOT (V)              2.2177 / 2.2093, 2.7140 / 2.7067 2.2020 / 2.1987, 2.6978 / 2.6971 2.2291 / 2.2156, 2.7241 / 2.7099
ripple (mV)                 77.9 / 65.5, 74.4 / 63.2         45.4 / 43.9, 47.1 / 42.6         92.4 / 85.5, 86.1 / 83.8        
droop after the step (mV)   31 / 36.5, 38.1 / 41.5           30.2 / 36.1, 40.6 / 40.5         26.8 / 60, 33.8 / 57.7          
RUN duty (%)                16 / 16.8, 18.2 / 18.4           39.3 / 41.4, 45.5 / 46.9         10.7 / 10.7, 11.9 / 14.1        
mean supply current (uA)    752 / 737, 815 / 796             904 / 904, 1049 / 1042           714 / 708, 758 / 753            
=========================== ================================ ================================ ================================

The rows model_agreement (30 mV on the mean), model_ripple and model_droop (15 mV), model_duty (5 points) and model_supply (10 %) hold the worse range at each corner; their figures are in the results table of the README. The droop row is missed at ff_hot, where the comparator's enable leaves the tap 6.4 mV over its dc level at the transistors' step, so that they trip 21.6 mV lower (see the note on model agreement and the pending list). A copy of the tt parameters with the pump's resistance halved, or with the delay on a falling tap doubled, moves the model's duty and ripple, or its droop, by more than these rows allow (``tests/test_model_sensitivity.py``).

The model takes steps of at most 0.1 ns, because d_cosim delivers an output that falls inside a longer step up to a step late, and one instance per run. It leaves out the packets' own ripple within a burst, the peaks of supply current at each clock edge, the comparator's kick on the tap when EN rises and the change of the divider's resistance with SEL.

Long load profiles of the model (``make records``) are recorded in ``doc/records.rst`` at the three corners in both ranges: a refresh cycle of word-line bursts over 1 ms, load steps between 10 and 200 uA at 1 MHz over 100 us, and a supply ramp from 1.08 to 1.32 V and back over 1 ms. The record document gives the model's agreement beside them.

.. image:: plots/record_refresh.png

.. image:: plots/record_steps.png

Open items
----------

These rows are unmet or not judged as the specification asks, and stand in ``signoff/pending`` with their recorded attempts:

- function, well_forward, well_forward_regulate and well_forward_enable: junctions forward-biased by 322 to 551 mV where a stage restarts from its output, and by 382 and 401 mV at ss_cold on the first edges from rest (see the note on junctions at mode changes).
- rating_regulate: 101.9 % at ff_hot with SEL high on the first burst after an idle, across a plate-rest device.
- plate_rest: while disabled the plates rest on the p-well junction of their input switches.
- ripple_stretch: 87.5 mV at ff_hot, 200 uA and SEL high against 50 mV.
- The plan's 5 CPU minutes per whole-circuit run, which the function, enable, some 200 uA regulate runs and the model bench's step runs exceed (up to 9.7 minutes in the sign-off run of d2aa34c).
- The comparator's rising-ramp delay (5.5 to 6.5 ns against the plan's 4 ns), and its falling-ramp delay at three crossings of the corners (17.0 to 19.9 ns against 15 ns).
- model_droop: 33.2 mV at ff_hot, where the comparator's enable leaves the tap high at the step of the transistor-level deck.
