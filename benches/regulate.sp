word-line pump regulation at a steady load
.include ../circuits/wlpump.spice

* supply and bench inputs through their source impedance
vsupply supply 0 {vdd}
* the macro's share of the core grid
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 1k
ibias 0 ibias {ibias}
* EN rises after the operating point, which a running ring would leave without a solution
venable enable 0 pwl(0 0 20n 0 21n {vdd})
renable enable en 1k
vselect select 0 {sel*vdd}
rselect select sel 1k

* load
cload vboot 0 100p
iload vboot 0 {iload}

xdut vdd 0 vboot vref ibias en sel wlpump

* start 1 % under the target, so the first burst begins at once
.ic v(vboot)={0.99*(2.2+0.5*sel)} v(xdut.xcore.v1)={0.99*(1.6+0.4*sel)}

* under load 0.3 us to settle and 1 us measured; with no load the last whole burst cycle within 18 us, at tt and
* ss_cold the first after the start-up burst, which ends some 15 and 17 us after EN, and at ff_hot a later one,
* as there a second burst follows the start-up burst within 2.5 us
.csparam stop={iload > 0 ? 1.3u : 18u}
* Steps of 0.2 ns and more across a comparator decision or a running ring stopped runs on "timestep too small",
* and 0.1 ns stopped one run in 36 (doc/failures/whole-circuit-timestep.rst); benches/rerun.py runs such a run again.
.csparam maxstep=0.1n

.control
set num_threads=1
save v(vboot) v(xdut.run) i(vsupply)

tran 1n $&stop 0 $&maxstep

let vboot = v(vboot)
let idd = -i(vsupply)
let run = v(xdut.run)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata regulate.txt vboot idd run
rusage all
.endc
.end
