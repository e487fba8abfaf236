Whole-circuit time step
=======================

Whole-circuit runs stopped with "timestep too small", each time naming a diode of slice 0's stage-1 isolation box or the node VDD. In the sign-off run of 7191abc (trapezoidal rule, maximum step 0.2 ns, 0.5 ns in the no-load regulate runs) 12 of the 18 whole-circuit runs stopped, four of the six no-load regulate runs between 29 and 36 ns, 9 to 16 ns after EN.

Short runs of the stopped decks, each ended 30 to 100 ns past the stop, traced two causes.

The first is the PARK line. After EN rises, PARK fell through the threshold of the ten well ties over some 10 ns, and the stops 9 to 16 ns after EN all lay on that fall. A change of tolerances (abstol 1e-11, chgtol 1e-14, gmin 1e-10, reltol 1e-5) left the accepted points unchanged and did not move such a stop by more than 0.1 ns, and neither did 5 Ohm instead of 1 Ohm of supply or the decoupling left out, so the stop is an instant with no nearby solution rather than a lack of iterations. Removing the ties passed all four no-load stops tried, and so did a PARK pull-down ten times wider, which the pump core now has.

The second is the comparator's decision. Every later stop examined lay inside one: the second stage half-way, the output buffers in their linear region, and RUN about to switch the ring, the phase generators and the comparator's own tail and sink boost, which closed a loop through the buffers' gain with no delay. The boost now follows RUN through 10 kOhm and a 1 um2 gate, about 0.1 ns. With both changes, seven of eight stopped runs tried (regulate at tt, ss_cold and ff_hot, with and without load) ran past their stops; the function run at ff_hot with SEL low still stopped at 65.6 ns, while the ring's first stage switched.

Other changes tried on stopped short runs, before the two above:

==================================================================================== ==================================
Change                                                                               Result
==================================================================================== ==================================
both isolation boxes left out (tt, regulate, no load)                                stops 0.3 ns earlier, "trouble with node vdd"
series resistance removed from the box's diode models                                stops at the same instant
ideal 200 pF in place of the MOS decoupling                                          stops at the same instant
deep n-wells of both boxes on the stage outputs instead of their inputs              stops at the same instant
KLU, trtol 1, itl4 200 or xmu 0.4                                                    stops within 1 ns of it
vntol 1e-5                                                                           runs through in three runs, stops in a fourth
supply through 10 mOhm, or a maximum step of 0.1 ns                                  runs through in most runs
gear integration, whole runs, with the wire loads left out of the core               5 of 6 runs that ended stopped
==================================================================================== ==================================

The sign-off options keep the trapezoidal rule and the maximum steps above. A maximum step of 2 ns stopped every short run at tt on its first decision after EN and 0.5 ns stopped one, so the function bench keeps 0.2 ns.
