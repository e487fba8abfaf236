Pump core slow-corner margin
============================

With 2.0 pF flying capacitors and two of the five slices parked in the 2.2 V range, the pump core alone at ss_cold and 200 uA, clocked at 150 MHz through 100 Ohm from ideal edges, gave 2.745 V with SEL high and 2.310 V with SEL low. A part whose comparator and divider offset sits at +3 sigma (about +1.8 %) trips about 2.79 V and 2.38 V with its hysteresis, so neither range could reach its upper trip there, and in the whole circuit RUN was high 80 % (SEL high) and 96 % (SEL low) of the time.

Runs of the same bench at ss_cold and 200 uA:

======================================== ============== ===============
Change                                   VBOOT, SEL low VBOOT, SEL high
======================================== ============== ===============
first cut, 2.0 pF, slices 3 and 4 parked 2.310 V        2.745 V
2.0 pF, only slice 4 parked              2.664 V
2.4 pF                                                  2.808 V
2.4 pF, switches 28 and 84 um                           2.791 V
2.8 pF                                                  2.849 V
3.2 pF                                                  2.882 V
2.8 pF, only slice 4 parked              2.795 V
======================================== ============== ===============

Wider switches again cost more swing in their own capacitance than they saved in resistance. The flying capacitors are now 2.8 pF (43 x 43 um), which gives 60 mV over the +3-sigma trip with SEL high before layout parasitics, and the 2.2 V range parks only slice 4, which gives 415 mV. The phase drivers then see about 6 pF instead of 4.5 pF.
