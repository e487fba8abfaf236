ring oscillator driving five phase generators into their pump loads

* supplies
vsupply vdd 0 {vdd}
vring_supply vdd ring_vdd 0
vphase_supply0 vdd phase_vdd0 0
vphase_supply1 vdd phase_vdd1 0
vphase_supply2 vdd phase_vdd2 0
vphase_supply3 vdd phase_vdd3 0
vphase_supply4 vdd phase_vdd4 0
vplate plate 0 {2*vdd}

* NBIAS as the comparator makes it, a 1 uA diode behind an RC
ireference vdd reference {ibias}
xreference_diode reference reference 0 0 sg13_lv_nmos w=2u l=1u ng=1
rfilter reference nbias 200k
cfilter nbias 0 1p

* RUN and SEL from drivers of about 2 kOhm with 0.2 ns edges
* RUN runs, stops, runs and stops again; SEL then falls so that slices 3 and 4 stay parked in the last run.
vrun_source run_source 0 pwl(0 0 20n 0 20.2n {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 253n {vdd} 253.2n 0
+ 300n 0 300.2n {vdd} 352n {vdd} 352.2n 0)
rrun run_source run 2k
vselect_source select_source 0 pwl(0 {vdd} 270n {vdd} 270.2n 0)
rselect select_source select 2k

xring ring_vdd 0 run nbias t0 t1 t2 t3 t4 ring_osc

* slices 0 to 2 have ENS tied high, slices 3 and 4 take SEL
xslice0 phase_vdd0 0 t0 run vdd p0 pb0 phase_gen
xslice1 phase_vdd1 0 t1 run vdd p1 pb1 phase_gen
xslice2 phase_vdd2 0 t2 run vdd p2 pb2 phase_gen
xslice3 phase_vdd3 0 t3 run select p3 pb3 phase_gen
xslice4 phase_vdd4 0 t4 run select p4 pb4 phase_gen

* pump bottom plates, two flying capacitors and 0.5 pF of parasitic on each output
xplate_p0a plate p0 cap_cmim w=43u l=43u
xplate_p0b plate p0 cap_cmim w=43u l=43u
xwire_p0 p0 0 cparasitic c=0.5p
xplate_pb0a plate pb0 cap_cmim w=43u l=43u
xplate_pb0b plate pb0 cap_cmim w=43u l=43u
xwire_pb0 pb0 0 cparasitic c=0.5p
xplate_p1a plate p1 cap_cmim w=43u l=43u
xplate_p1b plate p1 cap_cmim w=43u l=43u
xwire_p1 p1 0 cparasitic c=0.5p
xplate_pb1a plate pb1 cap_cmim w=43u l=43u
xplate_pb1b plate pb1 cap_cmim w=43u l=43u
xwire_pb1 pb1 0 cparasitic c=0.5p
xplate_p2a plate p2 cap_cmim w=43u l=43u
xplate_p2b plate p2 cap_cmim w=43u l=43u
xwire_p2 p2 0 cparasitic c=0.5p
xplate_pb2a plate pb2 cap_cmim w=43u l=43u
xplate_pb2b plate pb2 cap_cmim w=43u l=43u
xwire_pb2 pb2 0 cparasitic c=0.5p
xplate_p3a plate p3 cap_cmim w=43u l=43u
xplate_p3b plate p3 cap_cmim w=43u l=43u
xwire_p3 p3 0 cparasitic c=0.5p
xplate_pb3a plate pb3 cap_cmim w=43u l=43u
xplate_pb3b plate pb3 cap_cmim w=43u l=43u
xwire_pb3 pb3 0 cparasitic c=0.5p
xplate_p4a plate p4 cap_cmim w=43u l=43u
xplate_p4b plate p4 cap_cmim w=43u l=43u
xwire_p4 p4 0 cparasitic c=0.5p
xplate_pb4a plate pb4 cap_cmim w=43u l=43u
xplate_pb4b plate pb4 cap_cmim w=43u l=43u
xwire_pb4 pb4 0 cparasitic c=0.5p

.control
set num_threads=1
save v(run) v(select) v(t0) v(p0) v(pb0) v(p1) v(pb1) v(p2) v(pb2) v(p3) v(pb3) v(p4) v(pb4) v(xslice0.gate_bar) v(xslice1.gate_bar) v(xslice2.gate_bar) v(xslice3.gate_bar) v(xslice4.gate_bar) i(vring_supply) i(vphase_supply0) i(vphase_supply1) i(vphase_supply2) i(vphase_supply3) i(vphase_supply4)
tran 50p 372n
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata phase.txt v(run) v(select) v(t0) v(p0) v(pb0) v(p1) v(pb1) v(p2) v(pb2) v(p3) v(pb3) v(p4) v(pb4) v(xslice0.gate_bar) v(xslice1.gate_bar) v(xslice2.gate_bar) v(xslice3.gate_bar) v(xslice4.gate_bar) i(vring_supply) i(vphase_supply0) i(vphase_supply1) i(vphase_supply2) i(vphase_supply3) i(vphase_supply4)
.endc
.end
