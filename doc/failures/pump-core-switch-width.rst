Pump core switch width
======================

With 24 um input NMOS and 48 um output PMOS, the pump core bench at ss_cold and 200 uA gave 2.13 V after 1.2 us in the 2.2 V range, where SEL parks two of the five slices. The 2.7 V range gave 2.76 V. Transfers end with only 0.82 to 0.87 V of gate drive against a threshold of about 0.78 V, so the switches, not the flying capacitors, set the output resistance.

Widening the NMOS lowered VBOOT, because its drain and gate capacitance on the plates cost more swing than its resistance saved. Widening the PMOS helped the 2.2 V range and hurt the 2.7 V range. The runs at ss_cold and 200 uA (settled, 2.5 us) gave:

========== ============== ==============
PMOS width VBOOT, SEL low VBOOT, SEL high
========== ============== ==============
72 um      2.310 V        2.745 V
96 um      2.366 V        2.705 V
========== ============== ==============

The PMOS are 72 um and the NMOS 24 um. Both ranges then hold their target at ss_cold with the pump always running, with 110 mV of margin at 2.2 V and 45 mV at 2.7 V.
