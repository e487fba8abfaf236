.subckt supply_decap VDD VSS

* thick-oxide gate capacitance in inversion
* About 200 pF holds the dip of one phase edge, 5.4 pC drawn in about 1 ns, near 27 mV even with no help from the grid.
* The thin-oxide device gives three times the capacitance per area but leaks 0.5 uA per 100 um2 at ff_hot, which the
* standby row cannot carry; the thick oxide leaks nothing measurable. Two large instances, because each instance is
* one model evaluation per time point whatever its size.
xgate_0 VSS VDD VSS VSS sg13_hv_nmos w=2500u l=10u ng=250
xgate_1 VSS VDD VSS VSS sg13_hv_nmos w=2500u l=10u ng=250
.ends supply_decap
