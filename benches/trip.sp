divider and comparator trip points on a slow VBOOT ramp

vsupply supply 0 {vdd}
* the macro's share of the core grid
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 1k
ibias 0 ibias {ibias}
venable enable 0 {vdd}
renable enable en 1k
vselect select 0 {sel*vdd}
rselect select sel 1k

* VBOOT from 3 % under to 3 % over the target and back, 81 mV/us at 2.7 V
* 2 % left a mismatch sample with its lower trip below the ramp and no figure.
.param target={2.2+0.5*sel}
vramp ramp 0 pwl(0 {0.97*target} 0.2u {0.97*target} 2.2u {1.03*target} 4.2u {0.97*target})
rramp ramp vboot 100
cload vboot 0 100p

xdivider vboot 0 sel tap divider
xcomparator vdd 0 vref tap ibias en run nbias comparator

* RUN loaded as by the ring's NAND and five phase generators, NBIAS as by the ring's bias copy
* Inverters stand in for the ring, which would otherwise oscillate through half the ramp and cost most of the run.
xloadn1 load1 run 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xloadp1 load1 run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xloadn2 load2 run 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xloadp2 load2 run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xloadn3 load3 run 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xloadp3 load3 run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xloadn4 load4 run 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xloadp4 load4 run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xloadn5 load5 run 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xloadp5 load5 run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xloadn6 load6 run 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xloadp6 load6 run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xwrun run 0 cparasitic c=30f
xringbias pull_up nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1
xringbiasload pull_up pull_up vdd vdd sg13_lv_pmos w=1u l=1u ng=1

.control
set num_threads=1
save v(vboot) v(run)
tran 0.1n 4.2u 0 0.5n
rusage totalcputime
let vboot = v(vboot)
let run = v(run)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata trip.txt vboot run
.endc
.end
