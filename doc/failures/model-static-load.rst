Model bench, load on VBOOT
==========================

The first static deck of the model bench held VBOOT at its target on the whole macro with EN low and took the divider resistance from the current it drew. At tt with SEL high that gave 626 kOhm instead of the divider's 3.4 MOhm, because the parked pump core draws from VBOOT while EN is low. A second deck enabled the core with its phases held, but at its operating point the flying capacitors' top plates sit lower than between bursts, and at ff_hot with SEL high the core then drew 24 uA from VBOOT (112 kOhm). In the whole circuit at ff_hot with no load RUN is high for 0.05 % of the time, so VBOOT's real load between bursts is far below that.

The static deck now holds two circuits at VBOOT's level: the divider alone, for its ratio and resistance, and a copy of the divider with the enabled, frozen core, whose capacitance comes from the change of current on a ramp of 0.1 V in 10 ns. The ramp is fast so that the core's leakage, which grows with VBOOT, adds little to it; with a ramp of 100 ns the capacitance at ff_hot with SEL high read 91 pF, and with 10 ns 65 pF, against 46 to 57 pF at the other corners and ranges. The model therefore leaves out the pump core's leakage from VBOOT between bursts.
