ring oscillator with its bias and five phase generator inputs

* supplies
vsupply vdd 0 {vdd}
vring_supply vdd ring_vdd 0
vload_supply vdd load_vdd 0
vplate plate 0 {2*vdd}

* NBIAS as the comparator makes it, a 1 uA diode behind an RC
ireference vdd reference {ibias}
xreference_diode reference reference 0 0 sg13_lv_nmos w=2u l=1u ng=1
rfilter reference nbias 200k
cfilter nbias 0 1p

* RUN from a driver of about 2 kOhm with 0.2 ns edges
vrun_source run_source 0 pwl(0 0 20n 0 20.2n {vdd} 240n {vdd} 240.2n 0)
rrun run_source run 2k

xring ring_vdd 0 run nbias t0 t1 t2 t3 t4 ring_osc

* tap loads
* Each tap drives one phase generator held parked by ENS low; its restorer follows the tap as in a running
* slice, and its outputs carry the pump's bottom plates.
xload0 load_vdd 0 t0 run 0 p0 pb0 phase_gen
xload1 load_vdd 0 t1 run 0 p1 pb1 phase_gen
xload2 load_vdd 0 t2 run 0 p2 pb2 phase_gen
xload3 load_vdd 0 t3 run 0 p3 pb3 phase_gen
xload4 load_vdd 0 t4 run 0 p4 pb4 phase_gen
xplate_p0a plate p0 cap_cmim w=36.5u l=36.5u
xplate_p0b plate p0 cap_cmim w=36.5u l=36.5u
xwire_p0 p0 0 cparasitic c=0.5p
xplate_pb0a plate pb0 cap_cmim w=36.5u l=36.5u
xplate_pb0b plate pb0 cap_cmim w=36.5u l=36.5u
xwire_pb0 pb0 0 cparasitic c=0.5p
xplate_p1a plate p1 cap_cmim w=36.5u l=36.5u
xplate_p1b plate p1 cap_cmim w=36.5u l=36.5u
xwire_p1 p1 0 cparasitic c=0.5p
xplate_pb1a plate pb1 cap_cmim w=36.5u l=36.5u
xplate_pb1b plate pb1 cap_cmim w=36.5u l=36.5u
xwire_pb1 pb1 0 cparasitic c=0.5p
xplate_p2a plate p2 cap_cmim w=36.5u l=36.5u
xplate_p2b plate p2 cap_cmim w=36.5u l=36.5u
xwire_p2 p2 0 cparasitic c=0.5p
xplate_pb2a plate pb2 cap_cmim w=36.5u l=36.5u
xplate_pb2b plate pb2 cap_cmim w=36.5u l=36.5u
xwire_pb2 pb2 0 cparasitic c=0.5p
xplate_p3a plate p3 cap_cmim w=36.5u l=36.5u
xplate_p3b plate p3 cap_cmim w=36.5u l=36.5u
xwire_p3 p3 0 cparasitic c=0.5p
xplate_pb3a plate pb3 cap_cmim w=36.5u l=36.5u
xplate_pb3b plate pb3 cap_cmim w=36.5u l=36.5u
xwire_pb3 pb3 0 cparasitic c=0.5p
xplate_p4a plate p4 cap_cmim w=36.5u l=36.5u
xplate_p4b plate p4 cap_cmim w=36.5u l=36.5u
xwire_p4 p4 0 cparasitic c=0.5p
xplate_pb4a plate pb4 cap_cmim w=36.5u l=36.5u
xplate_pb4b plate pb4 cap_cmim w=36.5u l=36.5u
xwire_pb4 pb4 0 cparasitic c=0.5p

.control
set num_threads=1
save v(run) v(t0) v(t1) v(t2) v(t3) v(t4) i(vring_supply)
tran 50p 340n
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ring.txt v(run) v(t0) v(t1) v(t2) v(t3) v(t4) i(vring_supply)
.endc
.end
