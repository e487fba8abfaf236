word-line pump regulation through a load step from 10 to 200 uA
.include ../circuits/wlpump.spice
.include regulate_circuit.spice

* EN rises after the operating point, which a running ring would leave without a solution
venable enable 0 pwl(0 0 20n 0 21n {vdd})
renable enable en 1k

* VBOOT starts 1 % over its target, so that the pump first runs after the step, from the same level in the model
.param start_level=1.01

* load: regulate_circuit's iload carries 10 uA, and this source adds 190 uA in 10 ns at the step
.param iload=10u step=200n
istep vboot 0 pwl(0 0 {step} 0 {step+10n} 190u)
.csparam stop={step+1.3u}

* Steps of 0.2 ns and more across a comparator decision stopped runs on "timestep too small"
* (doc/failures/whole-circuit-timestep.rst); benches/rerun.py runs a deck that stops again with a shorter busy step.
.param busy_step=0.1n
.csparam maxstep={busy_step}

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
wrdata step.txt vboot idd run
rusage all
.endc
.end
