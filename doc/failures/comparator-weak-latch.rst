Comparator weak latch
=====================

In weak inversion the hysteresis of a diode and cross-coupled load is n U_T ln(beta), which asks for a cross-coupled device only 1.07 times the diode for 2.2 mV. At that ratio the loads' output conductance cancels the positive feedback. A schematic run at tt gave a hysteresis of 0.15 mV, and the trip point was then set by the second stage, 0.8 mV off centre. Switching the tail current with RUN moved that trip point, and RUN oscillated at each crossing.

The cross-coupled loads are now 1.36 times the diodes, found by simulation, which gives 4.5 mV at tt. The follower sinks switch with the tail, so that the first stage scales as a whole by four. The latch then holds the same shape at both currents, and the trip points are within 0.5 mV of symmetric about VREF.
