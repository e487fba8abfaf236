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

Every figure in this table comes from the sign-off run ``signoff run signoff/pump.toml`` that ``.ci/run`` made on a clean clone of revision 6f0bd1b. The whole-circuit figures simulate Magic's extraction of the drawn pump core, with ``core_wells`` and the other blocks as schematics; the offset, tap and comparator figures come from the schematics of the divider and comparator. Minimum and maximum are taken over the three corners and, where the row names no range, both ranges and loads; typical is tt. Figures that miss their limit stand in ``signoff/pending`` (see Open items).

==================================================== ============== ====== ===== ===== =======================
Row and conditions                                   Limit          Min    Typ   Max   Where min and max are
==================================================== ============== ====== ===== ===== =======================
mean VBOOT error, 200 uA, SEL low (%)                -5 to 5        -0.106 0.359 0.468 ss_cold, ff_hot
mean VBOOT error, 200 uA, SEL high (%)               -5 to 5        -0.149 0.237 0.237 ss_cold, tt
mean VBOOT error, no load, SEL low (%)               -5 to 5        0.634  0.956 1.55  ss_cold, ff_hot
mean VBOOT error, no load, SEL high (%)              -5 to 5        0.389  0.708 0.998 ss_cold, ff_hot
mean VBOOT error with 3-sigma offset, worst case (%) at most 5                   3.31  goal of the run
offset sigma, output-referred, SEL low (%)           at most 1.667         0.571       tt, 30 samples
offset sigma, output-referred, SEL high (%)          at most 1.667         0.587       tt, 30 samples
ripple, 200 uA, SEL low (mV)                         at most 100    44.6   66.1  85.1  ss_cold, ff_hot
ripple, 200 uA, SEL high (mV)                        at most 100    43.5   65.2  87.5  ss_cold, ff_hot
ripple, 200 uA, stretch (mV)                         at most 50     43.5         87.5  missed at tt and ff_hot
start-up, EN to within 5 % of 2.7 V (us)             at most 5      0.154  0.268 0.670 ff_hot, ss_cold
droop, 10 to 200 uA step in 10 ns, SEL high (mV)     at most 120    26.7   39.9  39.9  ff_hot, tt
overshoot after EN, both ranges (%)                  at most 5      -0.269       2.17  ss_cold, ff_hot
back in band after EN low under 200 uA (us)          at most 2      0.083        0.592 ff_hot, ss_cold
overshoot after EN low under 200 uA (%)              at most 5      0.281        2.05  ss_cold, ff_hot
standby supply current, no load (uA)                 at most 40     8.94         20.2  ss_cold, ff_hot
supply power, 200 uA, SEL low, tt (mW)               at most 1.8           0.887
efficiency, 200 uA, SEL low, tt, stretch (%)         at least 45           49.8
device voltage over its kit rating (%)               at most 100    75.4         101.9 ss_cold, ff_hot (unmet)
forward bias of a junction into the substrate (mV)   at most 300    101          551   ss_cold, ff_hot (unmet)
divider tap error on start-up ramps (%)              at least -0.25 -0.094 0.056 0.305 ff_hot
comparator idle current (uA)                         at most 8      5.07   6.10  7.81  ss_cold, ff_hot
model agreement, mean VBOOT at 200 uA (mV)           at most 30     4.48   4.95  10.2  ss_cold, ff_hot
==================================================== ============== ====== ===== ===== =======================

The device voltage and the junction rows are judged on every whole-circuit bench: the function bench from rest, the regulate benches from their settling time on, and the enable bench from EN's fall on. The pump starts, regulates and recovers from the load step (the row function) at tt in both ranges and at ff_hot with SEL high; at ss_cold and at ff_hot with SEL low only its junction figure misses. Forward bias beyond 300 mV comes where a stage restarts with its well at the stage output, after an idle or when EN rises again under load, and at ss_cold on the first edges from rest, where a falling plate takes the n+ drain of its rest device below ground. The input switches' n+ drains dip below their p-wells by up to 608 mV on each packet at ff_hot (``pwell_dip_mv``); that junction's current stays between the stage input and the plate.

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

Only the pump core is drawn. Its layout (``make layout``) covers 171,250 um2 with the five slices, their isolation boxes, the six reservoir units and room for two more. In the sign-off run of 6f0bd1b it passes the kit's DRC, LVS against ``circuits/pump_core.spice`` and extraction, and the project's own LU.b, wide-line spacing and ``core_wells`` check. The isolation boxes and the n-well junctions, which Magic does not extract, are in ``circuits/core_wells.spice``, whose boxes and wells ``make rules`` holds equal to the GDS. The divider, comparator, ring oscillator and phase generators are not drawn.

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

Mean VBOOT and efficiency against load current at tt, from ``make curves`` (extracted core, the regulate bench at 0, 50, 100, 150 and 200 uA; the runs under load on revision a56d9d9, whose loaded regulate deck 6f0bd1b keeps, and those with no load on 6f0bd1b):

.. image:: plots/load_curve.png

Real-number model
-----------------

``model/wlpump.sv`` is a real-number SystemVerilog model of the regulated pump. Verilator compiles it (``make model``) and ngspice runs it through the XSPICE d_cosim model, inside ``model/wlpump_model.spice``, the subcircuit ``wlpump_model``, whose ports are those of ``wlpump``. The model reads VBOOT as a 10-bit code of 3.2 mV and VDD as one of 2 mV, with EN and SEL as bits, and returns the current it delivers into VBOOT as a 10-bit code of 5 uA, the supply current as one of 10 uA, and RUN. The subcircuit carries the capacitance on VBOOT and the divider resistance as its own parameters, and the model reads its other parameters from the file named by ``WLPUMP_PARAMETERS``.

================== ==============================================================================================
Part               Equation
================== ==============================================================================================
divider            TAP = ratio(SEL) x VBOOT
comparator         RUN rises delay_rise after TAP falls below trip_down, falls delay_fall after TAP rises above trip_up
ring               the pump delivers from ring_start after RUN rises until freeze after RUN falls
pump               2 x slices(SEL) packets per ring period, each holding (Voc(SEL) x VDD / supply_v - VBOOT) / R(SEL)
supply             supply_idle, plus supply_running(SEL) + supply_gain(SEL) x pump current while the pump delivers
================== ==============================================================================================

The model bench (``benches/model.py``) fits these parameters at each corner to the block benches, which it runs on the netlists that the sign-off passes it: the comparator bench for the trip points and delays, the phase bench for the ring frequency, start and freeze, a static deck for the divider and the capacitance on VBOOT, and the pump core, driven at the ring's frequency, at 3 % under and over its target for Voc and R. Voc and R are therefore a line through two points near the target, not the pump's open-circuit voltage: with SEL low at ss_cold the line gives 15.5 V and 34.6 kOhm. The bench then runs the model and a 1.3 us transistor-level regulate run at 200 uA in both ranges and compares the means of VBOOT over whole burst cycles. In the sign-off run of 6f0bd1b, whose core benches and transistor runs simulate the extracted core, the larger difference of the two ranges was 4.48 to 10.2 mV over the three corners (limit 30 mV).

The parameters that the model bench fitted in that run:

========================================= ================= ================= =================
Parameter                                 tt                ss_cold           ff_hot           
========================================= ================= ================= =================
trip_up / trip_down at the tap (V)        0.80193 / 0.79743 0.80192 / 0.79722 0.80103 / 0.79862
delay_rise / delay_fall (ns)              14.5 / 5.7        14 / 5.49         14.8 / 6.45      
ring frequency (MHz)                      152.5             147.1             137.1            
ring_start / freeze (ns)                  4.1 / 0.72        1.92 / 0.95       2.98 / 0.6       
divider ratio, SEL low / high             0.36351 / 0.29624 0.36345 / 0.29620 0.36353 / 0.29630
divider resistance, SEL low / high (MOhm) 3.77 / 3.41       5.47 / 4.95       2.25 / 2.04      
capacitance on VBOOT, SEL low / high (pF) 51.2 / 54.3       46 / 47.2         57.2 / 64.6      
Voc, SEL low / high (V)                   8.64 / 3.82       15.5 / 3.26       6.16 / 4.23      
R, SEL low / high (kOhm)                  7.07 / 1.23       34.6 / 1.57       2.71 / 1.04      
supply_idle (uA)                          8.08              7.13              14.8             
supply_running, SEL low / high (mA)       0.805 / 1.06      0.382 / 0.783     0.925 / 1.23     
supply_gain, SEL low / high               2.69 / 2.63       3.28 / 2.62       2.71 / 2.65      
========================================= ================= ================= =================

The model holds steps of at most 0.1 ns, because d_cosim delivers an output that falls inside a longer step up to a step late, and one instance per run. It leaves out the precharge devices, the peaks of supply current at each clock edge and the change of the divider's resistance with SEL, and it reads VBOOT above 3.27 V as full scale.

Long load profiles of the model (``make records``) are recorded in ``doc/records.rst``: a refresh cycle of word-line bursts over 1 ms, load steps between 10 and 200 uA at 1 MHz, and a supply ramp from 1.08 to 1.32 V and back over 1 ms.

.. image:: plots/record_refresh.png

Open items
----------

These rows are unmet or not judged as the specification asks, and stand in ``signoff/pending`` with their recorded attempts:

- function, well_forward, well_forward_regulate and well_forward_enable: junctions forward-biased by 322 to 551 mV where a stage restarts from its output, and by 382 and 401 mV at ss_cold on the first edges from rest (see the note on junctions at mode changes).
- rating_regulate: 101.9 % at ff_hot with SEL high on the first burst after an idle, across a plate-rest device.
- plate_rest: while disabled the plates rest on the p-well junction of their input switches.
- ripple_stretch: 87.5 mV at ff_hot, 200 uA and SEL high against 50 mV.
- The plan's 5 CPU minutes per whole-circuit run, which the function, enable and some 200 uA regulate runs exceed (up to 9.6 minutes).
- The comparator's rising-ramp delay (5.5 to 6.5 ns against the plan's 4 ns), and its falling-ramp delay at three crossings of the corners (17.0 to 19.9 ns against 15 ns).
