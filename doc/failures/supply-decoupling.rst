Supply decoupling
=================

The phase drivers draw 6 to 8 mA peaks at every edge, and a macro inside the microcontroller sees only its share of the core grid, so it carries its own decoupling on VDD (``circuits/supply_decap.spice``) and the benches feed VDD through 1 Ohm. About 200 pF holds the dip of one edge of about 5.4 pC near 27 mV with no help from the grid.

A thin-oxide NMOS capacitor gives 13 fF/um2 but at ff_hot (1.32 V, 125 C) its gate leaks 0.49 uA per 100 um2 (a 10 x 10 um sg13_lv_nmos, operating point), so 200 pF of it would draw about 75 uA against the 40 uA standby row. The thick-oxide sg13_hv_nmos gives 4.4 fF/um2 at ff_hot and 4.0 fF/um2 at ss_cold (1.08 V, -40 C, in inversion) and leaks nothing measurable, so the decoupling is 50,000 um2 of it, in two instances because each instance costs one model evaluation per time point whatever its size.
