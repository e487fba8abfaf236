pump core driven by the ring and phase generators at forced levels of VBOOT

vdd vdd 0 {vdd}

* NBIAS as the comparator makes it, a 1 uA diode behind an RC
ireference vdd reference {ibias}
xreference_diode reference reference 0 0 sg13_lv_nmos w=2u l=1u ng=1
rfilter reference nbias 200k
cfilter nbias 0 1p

* RUN from a driver of about 2 kOhm with 0.2 ns edges
* After 100 ns of running, RUN gives bursts of 20 ns, 60 ns apart, as it does while regulating at 200 uA: two at
* each of the band's lower edge, the target and the band's upper edge. Then it stays high for 300 ns.
vrun_source run_source 0 pwl(0 0 20n 0 20.2n {vdd} 120n {vdd} 120.2n 0
+ 180n 0 180.2n {vdd} 200n {vdd} 200.2n 0 260n 0 260.2n {vdd} 280n {vdd} 280.2n 0
+ 340n 0 340.2n {vdd} 360n {vdd} 360.2n 0 420n 0 420.2n {vdd} 440n {vdd} 440.2n 0
+ 500n 0 500.2n {vdd} 520n {vdd} 520.2n 0 580n 0 580.2n {vdd} 600n {vdd} 600.2n 0
+ 660n 0 660.2n {vdd} 960n {vdd} 960.2n 0)
rrun run_source run 2k
vselect_source select_source 0 {sel*vdd}
rselect select_source select 1k

* VBOOT at the band's lower edge, the target and the band's upper edge, then near the open-circuit voltage
* Each level moves 30 ns after a burst, once its tail has been delivered, and 25 ns before the next.
vboot vboot 0 pwl(0 {low} 310n {low} 315n {target} 470n {target} 475n {high} 810n {high} 815n {top} 970n {top})

xring vdd 0 run nbias t0 t1 t2 t3 t4 ring_osc
xphase0 vdd 0 t0 run vdd p0 pb0 phase_gen
xphase1 vdd 0 t1 run vdd p1 pb1 phase_gen
xphase2 vdd 0 t2 run vdd p2 pb2 phase_gen
xphase3 vdd 0 t3 run vdd p3 pb3 phase_gen
xphase4 vdd 0 t4 run select p4 pb4 phase_gen
xcore vdd 0 vboot v1 vdd p0 pb0 p1 pb1 p2 pb2 p3 pb3 p4 pb4
+ well1_0 well2_0 well1_1 well2_1 well1_2 well2_2 well1_3 well2_3 well1_4 well2_4 pump_core
xwells vdd 0 v1 well1_0 well2_0 well1_1 well2_1 well1_2 well2_2 well1_3 well2_3 well1_4 well2_4 core_wells
xwrun run 0 cparasitic c=30f

* V1 and the wells start where a regulating pump holds them
.ic v(v1)={0.74*low} v(well1_0)={0.74*low} v(well1_1)={0.74*low} v(well1_2)={0.74*low} v(well1_3)={0.74*low}
+ v(well1_4)={0.74*low}
.ic v(well2_0)={low} v(well2_1)={low} v(well2_2)={low} v(well2_3)={low} v(well2_4)={low}

.control
set num_threads=1
save v(vboot) i(vboot) i(vdd) v(run)
tran 0.1n 970n 0 0.1n
let iboot = i(vboot)
let idd = -i(vdd)
let run = v(run)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pump.txt iboot idd run
rusage all
.endc
.end
