divider and comparator trip points on a slow VBOOT ramp

vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 1k
ibias 0 ibias {ibias}
venable enable 0 {vdd}
renable enable en 1k
vselect select 0 {sel*vdd}
rselect select sel 1k

* VBOOT from 2 % under to 2 % over the target and back, 54 mV/us at 2.7 V
.param target={2.2+0.5*sel}
vramp ramp 0 pwl(0 {0.98*target} 0.2u {0.98*target} 2.2u {1.02*target} 4.2u {0.98*target})
rramp ramp vboot 100
cload vboot 0 100p

xdivider vboot 0 sel tap divider
xcomparator vdd 0 vref tap ibias en run nbias comparator

* RUN and NBIAS loaded as by the ring and the five phase generators
xring vdd 0 run nbias t0 t1 t2 t3 t4 ring_osc
xphase0 vdd 0 t0 run vdd p0 pb0 phase_gen
xphase1 vdd 0 t1 run vdd p1 pb1 phase_gen
xphase2 vdd 0 t2 run vdd p2 pb2 phase_gen
xphase3 vdd 0 t3 run sel p3 pb3 phase_gen
xphase4 vdd 0 t4 run sel p4 pb4 phase_gen
xwrun run 0 cparasitic c=30f

.control
set num_threads=1
save v(vboot) v(run)
tran 0.1n 4.2u 0 2n
let vboot = v(vboot)
let run = v(run)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata trip.txt vboot run
.endc
.end
