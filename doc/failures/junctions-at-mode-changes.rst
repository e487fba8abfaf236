Junctions at mode changes
=========================

Only the function bench used to compute the device voltages and the forward bias of the p+ diffusions against their n-wells, and no bench took EN low and high again under load. Every whole-circuit deck now saves the plates, wells, phases, V1 and PARK of all five slices, and ``measure/junctions.py`` computes three figures from them: ``stress_pct``, ``well_forward_mv`` over every junction of the core that can inject into the substrate (each p+ diffusion against its n-well, and each n+ diffusion in the substrate against ground), and ``pwell_dip_mv``, the forward bias of the input switches' n+ drains against their isolated p-wells. The new enable bench regulates at 200 uA for 0.3 us, holds EN low for 0.8 us, by which VBOOT has drooped by 36 to 49 %, and raises EN again.

On the extracted core (``signoff sim``, before any change below) the junction figures missed the 300 mV limit where a stage restarts with its well at the stage output:

- the first burst after an idle at no load, ff_hot, SEL low: a stage-1 plate 543 mV above its well, 1.2 us after the start;
- EN high again under load: 348 mV at tt with SEL high and 551 mV at ff_hot with SEL low, a stage-2 plate above its well on the first edge;
- the function bench at ff_hot with SEL low: 364 mV on the first burst after the start-up overshoot.

While a slice is frozen its high plate shares its charge with the stage output through the output switch and ends at the stage output, and the well, which follows the higher plate, ends there too. The low plate rests at the stage input, and on the first rising edge it climbs a whole plate swing above that, 1.3 V at ff_hot against a stage gain of 0.39 V with SEL low. Its selector, gated by the falling plate, conducts only once the plates are a threshold apart, so the well has some 0.9 V to make up behind a plate that rises in about 0.4 ns. In steady running at 200 uA the figure is 168 mV at tt with SEL high and 322 mV at ff_hot with SEL low.

The attempts below were run with ``signoff sim`` on copies of the project, on the extracted core, with the figure ``well_forward_mv``. Wider selectors were simulated by widening the selectors of the extraction (its junction areas scaled with them), since the drawn wells do not hold 6 um devices; the plate pull-downs were taken out of both the schematic and the extraction.

.. list-table::
   :header-rows: 1

   * - Attempt
     - function, tt, SEL high
     - function, ff_hot, SEL low
     - enable, tt, SEL high
     - enable, ff_hot, SEL low
     - regulate, no load, ff_hot, SEL low
   * - as built: 2 um selectors, plates pulled down while parked
     - 230 mV
     - 364 mV
     - 348 mV
     - 551 mV
     - 543 mV
   * - 6 um selectors
     -
     -
     - 330 mV
     - 501 mV
     - 494 mV
   * - no plate pull-downs, so that the plates rest at the stage inputs and no junction is forward-biased while parked
     - 390 mV
     - 501 mV
     - 364 mV
     - 565 mV
     - 548 mV
   * - both
     - 388 mV
     - 479 mV
     -
     - 522 mV
     - 492 mV
   * - no pull-downs on the stage-2 plates, which then rest at V1
     - 360 mV
     - 413 mV
     -
     - 569 mV
     -

In these runs the regulate deck started its wells at their operating point; it now starts them at their stage outputs, and in the sign-off run of a56d9d9 the first burst after the idle at ff_hot with SEL low reaches 417 mV.

None was kept. The wider selectors take some 50 mV off, which the note on the pump core well lag had also found, and cost VBOOT at ss_cold. Without the plate pull-downs the plates rest at their stage inputs, which the plan asks for, but the first edges from rest then take the stage-1 plates 390 and 501 mV above their wells, against 230 and 364 mV for the worst junction with them. So the plates still rest on the p-well junction of their input switches while the pump is disabled, and the rows well_forward, well_forward_regulate and well_forward_enable stay open where they miss. The sign-off run of a56d9d9 also judges the n+ drains of the plate-rest devices, which sit in the substrate. At ss_cold the first edges from rest take a falling stage-2 plate 382 and 401 mV below ground (SEL low and high): the plate rests about 0.2 V below V1, which the precharge holds near 0.5 V, and falls by most of a supply. The rest level of a plate sets both of its first excursions: it rises by the plate swing against a well at VDD and falls by the same swing against the substrate, so with a swing near VDD no single level keeps both junctions within 300 mV, and removing the stage-2 pull-downs moves the miss to the rising edge (360 and 413 mV). The same devices carry the largest device voltage: on the first burst after an idle at ff_hot with SEL high a stage-2 plate reaches 3.36 V against the rest device's gate and source at 0 V, 101.9 % of the rating. While the pump idles at no load V1 drifts up towards twice VDD, and the stage-2 plate rises from V1 by a whole swing. A copy whose stage-2 rest devices had their gates on VDD and their sources on EN, so that a high EN rather than a low gate turns them off, took their gate-drain and drain-source voltages down to 2.04 V there, and the function bench at the three corners with SEL high gave the same figures as before (229, 399 and 297 mV). The plate still stands 3.36 V above the substrate, which ``stress_pct`` counts as a terminal pair of the rest device, so the figure stayed at 101.9 %; that scheme would also need VDD and EN rails in stage 2 of the drawn slice, and it was not kept. Without the stage-2 rest devices (the last row of the table) no device stands between a stage-2 plate and the substrate, and the figure there fell to 92.2 % (a well tie's drain at 3.04 V), but the first edges from rest then miss by 360 and 413 mV, and the row function_tt, which is met, would be lost. A PMOS diode of 1 by 1 um from V1 to VDD, meant to stop V1's drift during the idle, held V1 at 1.99 V instead of 2.04 V before the burst and left the figure at 101.8 %, with the 200 uA figures at tt and ss_cold (SEL high) unchanged; a stronger one would draw from V1 in regulation at tt and ss_cold, where V1 sits near 1.9 to 2.0 V.

A stage restarting from its output needs a well that is lifted ahead of the rising plate rather than behind it, from a node above the plates' peak (a small auxiliary pump for the wells) or through a clamp that conducts below the p+ junction; neither has been tried.

The n+ drains of the input switches dip below their p-wells on every packet: 489 mV in stage 1 and 599 mV in stage 2 at ff_hot, SEL low and 200 uA. The plan had expected a dip of one packet's step, 0.07 to 0.12 V. In regulation the stage is overdriven: its gain is 0.42 V (stage 1) and 0.47 V (stage 2) against a plate swing of about 1.3 V, so each high plate gives up charge until it reaches the stage output, and when its bottom plate falls it lands the swing less the gain, some 0.8 V, below the stage input. The input switch, whose gate is the opposite plate rising at the same moment, and the junction then return it to the stage input. P and PB cross near mid-supply and the dip comes on every packet, not only on a freeze or resume edge, so neither the phases' overlap nor the freeze causes it, and the top-plate parasitics lower the swing rather than raise it. The junction is the emitter of a vertical NPN whose base, the p-well, and collector, the deep n-well, are both tied to the stage input, so its current flows from the stage input into the plate as the switch's own current does, and none reaches the substrate. Only a smaller swing at the strong corners would reduce it, at the cost of the ss_cold margin, so it is reported, not mended.
