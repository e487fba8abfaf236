Bench supply impedance
======================

The whole-circuit benches first fed VDD through 1 Ohm with no decoupling. Runs at tt stopped with "timestep too small" at 1.008, 1.39, 1.43 and 8.9 us, each time naming the stage-1 isolation box of slice 0, whose junction lies between VDD and VSS. The same regulate run passed the failing instant with either that junction tied out or the supply resistance at 10 mOhm, and it also passed with gear integration.

The phase drivers draw current peaks of several milliamperes at every edge, and with 1 Ohm and no capacitance VDD became the stiffest node of the circuit. The benches now feed VDD through 10 mOhm, which stands for the supply grid of the macro. The sign-off options add ``itl4=50``, so that a hard time point is iterated rather than cut. Gear integration passed each failing instant tried with it, but a whole sign-off run with gear stopped at other instants just as often, so the options keep the default trapezoidal rule. An on-chip decoupling capacitor on VDD is the circuit-side fix and is not yet part of the design.
