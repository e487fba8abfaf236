Pump core isolation tie
=======================

With the p-well and the deep n-well of each stage-1 isolation box tied straight to VDD, the whole-circuit runs stopped with "timestep too small" naming that box: the function bench at ss_cold in its operating point (SEL high) and at 1.25 us (SEL low), and the regulate bench at 200 uA at 0.80 us (ss_cold) and 0.21 us (ff_hot). The box's p-well to deep n-well diodes then sit with both ends on one node, each with an internal node behind a 50 to 500 kOhm series resistance and almost no conductance of its own.

The box's p-well and deep n-well were then made to reach their stage input through the kit's ptap1 and ntap1 ties, as they will in the layout. The function bench at ss_cold with SEL high then found its operating point and ran past 1.4 us. A second try that also moved the input NMOS bulks onto the tapped p-well net failed again, in the operating point at ss_cold and at 44 ns in the regulate bench at tt; the same regulate run with the isolation boxes removed failed at 32 ns, so the box was named but was not the cause. With the bulks back on the stage input and the boxes behind their taps the run passed, and so did the tapped-bulk netlist under gear integration, which was not kept (see the note on the bench supply impedance). The schematic therefore shows the p-well as two nets, the bulk terminals on the stage input and the box on the tapped well, which the layout will join.

In a later sign-off run the tapped boxes made other runs stop instead, among them the regulate bench at tt and 200 uA at 0.12 and 0.17 us, which had finished with the boxes on their rails. The boxes are back on their rails, and the failures at ss_cold stand in the pending list under simulation_robustness.

With the well ties and plate pull-downs of the note on the pump core well lag, the function bench at ss_cold found its operating point in both ranges, but it stopped with SEL low at 1.458 us on the deep n-well to substrate diode of slice 0's stage-1 box (``dsub_mod``, which has a 500 kOhm series resistance scaled by area and no junction capacitance, so its inner node has no charge to integrate). An intermediate netlist with 6 um selectors stopped at tt with SEL low at 1.575 us on the same box's p-well to deep n-well diode. Three variants of the ss_cold run were taken past the failing instant to 1.7 us: with VDD fed through 1 Ohm and an ideal 200 pF on VDD it stopped at 1.665 us on the same diode, while with 1 Ohm and ten sg13_lv_nmos decoupling devices (150 by 10 um) inside the macro, or with gear integration and the 10 mOhm feed, it ran through. Neither is adopted yet, because a whole sign-off run has not been made with either. An instance of the kit's ``ddnwpsub`` alone in place of the box, whose p-well junction is shorted on its rail, was refused by ``signoff``, whose schematic check knows the isolated NMOS only through ``isolbox``.
