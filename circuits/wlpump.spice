.subckt wlpump VDD VSS VBOOT VREF IBIAS EN SEL

* regulation loop
xdivider VBOOT VSS SEL TAP divider
xcomparator VDD VSS VREF TAP IBIAS EN RUN NBIAS comparator

* clock
xring VDD VSS RUN NBIAS T0 T1 T2 T3 T4 ring_osc

* phase generators, slice 4 parked in the 2.2 V range
* Parking two slices left the 2.2 V range at 2.31 V at ss_cold and 200 uA; with one parked the core gives 2.80 V.
xphase0 VDD VSS T0 RUN VDD P0 PB0 phase_gen
xphase1 VDD VSS T1 RUN VDD P1 PB1 phase_gen
xphase2 VDD VSS T2 RUN VDD P2 PB2 phase_gen
xphase3 VDD VSS T3 RUN VDD P3 PB3 phase_gen
xphase4 VDD VSS T4 RUN SEL P4 PB4 phase_gen

* pump, drawn, and the junctions of its wells, which its extraction lacks
xcore VDD VSS VBOOT V1 EN P0 PB0 P1 PB1 P2 PB2 P3 PB3 P4 PB4
+ WELL1_0 WELL2_0 WELL1_1 WELL2_1 WELL1_2 WELL2_2 WELL1_3 WELL2_3 WELL1_4 WELL2_4 pump_core
xwells VDD VSS V1 WELL1_0 WELL2_0 WELL1_1 WELL2_1 WELL1_2 WELL2_2 WELL1_3 WELL2_3 WELL1_4 WELL2_4 core_wells

* supply decoupling
xdecap VDD VSS supply_decap

* long nets
xwrun RUN VSS cparasitic c=30f
xwnbias NBIAS VSS cparasitic c=20f
xwsel SEL VSS cparasitic c=20f
.ends wlpump
