Bench supply impedance
======================

The whole-circuit benches first fed VDD through 1 Ohm with no decoupling. Runs at tt stopped with "timestep too small" at 1.008, 1.39, 1.43 and 8.9 us, each time naming the stage-1 isolation box of slice 0, whose junction lies between VDD and VSS. The same regulate run passed the failing instant with either that junction tied out or the supply resistance at 10 mOhm, and it also passed with gear integration.

The phase drivers draw current peaks of several milliamperes at every edge, and with 1 Ohm and no capacitance VDD became the stiffest node of the circuit. The benches now feed VDD through 10 mOhm, which stands for the supply grid of the macro. The sign-off options added ``itl4=50``, so that a hard time point would be iterated rather than cut; the note on the whole-circuit time step shows that this ngspice ignores it, and the options no longer carry it. Gear integration passed each failing instant tried with it, but a whole sign-off run with gear stopped at other instants just as often, so the options keep the default trapezoidal rule. An on-chip decoupling capacitor on VDD is the circuit-side fix and is not yet part of the design.

With the well ties and plate pull-downs in the pump core (see the note on the pump core well lag), a sign-off run of the circuit under the trapezoidal rule stopped in the regulate bench at tt with SEL high, at 35 and 44 ns (200 uA and no load), again naming slice 0's stage-1 isolation box. The same 200 uA run passed that instant with gear integration, with reltol=1e-3, with a slower EN edge, with the box's shorted p-well junction left out, and with 1 Ohm and MOS decoupling on VDD. Under gear the regulate bench at tt with SEL high gave 0.134 % and 60.3 mV at 200 uA and 0.748 % at no load, and the function bench at tt still gave works = 1 in both ranges (well_forward_mv 272 and 205). A whole sign-off run under gear then stopped in two runs that the trapezoidal rule had finished, the function bench at ff_hot with SEL low at 1.067 us and the regulate bench at tt, 200 uA and SEL low at 1.20 us, both on the same box, and the second left the power row without a figure. The options therefore keep the trapezoidal rule, and the runs that stop stand in the pending list.
