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

Maximum step
------------

The sign-off run of 34bb040 still stopped in 13 of 18 whole-circuit runs. Short runs of the function deck at ff_hot with SEL low, which stopped 62 ns after EN, traced the rest to the step size.

- The stops are failures of the Newton iteration, not of the truncation-error control: with ``trtol`` at 1e8 or 1e12 the run still stopped, 13 ns later. ngspice ignores ``itl4`` here (runs with 2, 5, 10, 20 and 50 gave the same time points), so the sign-off options no longer carry it.
- ngspice keeps the first value of a key given twice on one option line. Trials that added reltol or chgtol behind the sign-off options therefore ran with the sign-off values; this note does not record which way the earlier tolerance trials were written, so the tolerance paragraph above stands only for abstol and gmin.
- Six copies of the deck with the 10 uA load changed by 0.01 to 0.06 % stopped in four cases within 400 ns at a maximum step of 0.2 ns, also in four with vntol 1e-5, and in none at 0.1 ns. Every stop lay in a step of 0.2 ns or more taken while the ring ran or the comparator decided; 0.1 ns cost no more time in those stretches, because its steps need fewer iterations.
- In the no-load regulate runs the stops fell at the start of a burst after an idle of 11 to 17 us taken in steps of 0.5 ns, or inside the burst once the steps had grown past 0.1 ns. A guide that drove a 1 GHz sine onto a dummy capacitor while RUN was high or the comparator's load gates lay within 0.1 V of each other did not hold the steps: once they were 0.5 ns long the sine's samples did not bring them down, and two of the five runs that ended stopped at a decision taken in steps of 0.5 ns. With the guide and a boost delay of 1 ns instead of 0.1 ns, the run at ss_cold with SEL high stopped 16 ns after EN, in a step of 177 ps just after RUN rose. The no-load run therefore takes 0.1 ns too, and lasts 18 us instead of 70 us: it measures the last whole burst cycle in the record, the first after the start-up burst at tt and ss_cold and a later one at ff_hot, where a second burst follows the start-up burst within 2.5 us.

Rerun
-----

The sign-off run of 3fbcf10, with every whole-circuit run at 0.1 ns, still stopped once in eighteen runs: the function run at tt with SEL low, at 1.649 us, at a decision after the load step, taken in steps of 0.1 ns. The same deck at 0.08 ns ran through. As read in ngspice's sources, a step whose Newton iteration fails is retried at an eighth of its length from the last iterate of the failed attempt, and the PSP models, which ngspice loads through OSDI, take their bias from that iterate with no prediction of their own; this is consistent with every stop so far, in which one failed step was followed by failures down to the smallest step. The function and regulate benches therefore run through ``benches/rerun.py``, a command bench that runs the deck and, where ngspice stops on "timestep too small", runs it again with the maximum step at 0.83 and then 0.69 times its value; it keeps the log of every attempt in the run's folder (``run1.log``, ``run2.log``), prints the log of the attempt that ran through, which the sign-off reads as it reads a deck's, and prints the number of attempts as ``attempts``. Its note of a rerun does not repeat ngspice's message, which the sign-off would read in the command's output as an error of the whole run; the ``attempts`` figure and the logs show every rerun. A run whose three attempts all stop prints that message and fails.

Time-step guard
---------------

With every step at most 0.1 ns, each no-load regulate run took about 17 minutes for its 18 us, 180,000 time points, although the pump idles for all but some 20 ns of each burst cycle. ngspice fixes its maximum step when the analysis starts, so the step has to be held short by something that acts only where it is needed. A breakpoint does that, but ngspice takes the step after a breakpoint of a PWL source or a bridge at a tenth of the gap to the next one, which costs more points than it saves. The XSPICE ``triangle`` oscillator sets a temporary breakpoint at the end of each of its periods, and its frequency follows an analog input, so ``benches/step_guard.spice`` drives one from the distance of the comparator's load gates, held at zero while RUN is high and some 30 ns after: the step stays at the busy step (0.1 ns) across decisions and bursts and grows to 10 ns once the gates are 150 mV apart.

The first guard cost more than it should, for three reasons found in short runs with the guard's nodes saved. With the first repair alone the no-load runs at ss_cold and ff_hot took 2.2 and 4.2 minutes with the same figures.

- The oscillator's frequency followed its input continuously, so the end of each period moved at every step and ngspice took ever shorter steps towards it; the frequency is now constant within each of five levels.
- The oscillator sets one time point a period, not one at each of its two corners, so the busy level gave 0.2 ns; the levels are now one period per step.
- The hold that keeps the guard busy after RUN falls charged through a current that jumped where its voltage crossed RUN; its current is now continuous. The second and third repairs were made together, so this note does not part their shares.

With these repairs the no-load regulate run at ss_cold with SEL high took 76.8 s of analysis time and 8,781 time points, and the one at ff_hot with SEL high 85.5 s and 9,856 points, against 16.9 and 17.0 minutes and some 180,000 points in the sign-off run of 39e5829; the mean VBOOT, ripple and standby current agreed to the fourth digit (0.696 % and 1.347 %, 55.3 and 83.0 mV, 9.03 and 18.9 uA). These runs were made with `signoff sim` on the schematic, one run to a core.

Under load the guard does not pay. In 0.15 us of the regulate deck at ss_cold, 200 uA and SEL high, the deck without the guard took 2,352 time points, and with the guard's oscillator alone, held at 100 MHz, 4,328; the hold and the distance sources alone added nothing. Only the no-load deck, ``benches/regulate_idle.sp``, therefore takes the guard, and ``benches/rerun.py`` runs it where the load is zero. The deck under load and the function deck, which is busy from EN to the end, keep the busy step as their maximum step, and ``benches/rerun.py`` scales the busy step on a rerun.
