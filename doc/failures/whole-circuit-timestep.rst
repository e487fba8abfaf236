Whole-circuit time step
=======================

Whole-circuit runs stop with "timestep too small". With the supply fed through 1 Ohm and the macro's own decoupling (see the note on supply decoupling), a sign-off run under the trapezoidal rule with a maximum step of 0.2 ns (0.5 ns in the no-load regulate run) stopped in 6 of the 13 whole-circuit runs that had ended when it was read: the function bench at tt with SEL high at 4.04 us and at ss_cold with SEL low at 2.32 us, and the regulate bench at tt and ss_cold at 35 to 257 ns. Each stop names a diode of slice 0's stage-1 isolation box or the node VDD.

Short runs of the stopped decks, each ended 30 to 50 ns past the stop, traced it. Every stop tried lay in one of the comparator's decisions: the comparator's second stage half-way, its output buffers in their linear region, and RUN about to switch the ring, the five phase generators and the comparator's own tail boost.

==================================================================================== =====================================
Change to a stopped short run                                                        Result
==================================================================================== =====================================
tolerances abstol 1e-11, chgtol 1e-14 or gmin 1e-10 (ss_cold, regulate, no load)     stops at the same 35.45 ns
rshunt 1e9 (same run)                                                                stops at 36.74 ns
vntol 1e-5                                                                           runs through in two runs, stops in a third
both isolation boxes left out (tt, regulate, no load)                                stops at 32.17 ns, "trouble with node vdd"
series resistance removed from the box's diode models (tt, function, 2 ns step)      stops at the same instant
ideal 200 pF in place of the MOS decoupling, or the decoupling left out              stops at the same instant
deep n-wells of both boxes on the stage outputs instead of their inputs              stops at the same instant
KLU, trtol 1, itl4 200 or xmu 0.4                                                    stops within 1 ns of it
RUN to each phase generator, to the ring or to the comparator's boost through 100 ps runs through
supply through 10 mOhm, gear integration, or a different maximum step                runs through in most runs
==================================================================================== =====================================

A change of tolerances leaves the accepted points up to the stop unchanged and does not move it, so the stop is an instant with no nearby solution, not a lack of iterations. Anything that perturbs the run before that instant (a different step, a delay on RUN, another supply impedance) steps past it, and the same run then stops at a later decision as often as not: with a 0.1 ns delay on the comparator's boost the function run at tt with SEL high stopped at 28.5 ns, at the comparator's first decision after EN. The box's diodes carry no capacitance, but removing their series resistance did not move the stop, so they are where the residual shows rather than its cause; the cause inside the comparator's decision is not found.

Gear integration did not help on whole runs. With the same tolerances and maximum steps, and the estimated wire loads of the pump core taken out, 5 of the 6 whole-circuit runs that ended stopped: the function bench at tt at 1.06 us (SEL high) and 5.32 us (SEL low), at ff_hot at 2.21 us (SEL high) and 6.09 us (SEL low), and the regulate bench at tt, 200 uA and SEL low at 0.16 us. The sign-off options therefore keep the trapezoidal rule. A maximum step of 2 ns stopped every short run at tt on its first decision after EN and 0.5 ns stopped one, so the function bench keeps 0.2 ns, which holds each decision to a few points.
