word-line pump regulation with no load
.include ../circuits/wlpump.spice
.include regulate_circuit.spice

* the last whole burst cycle within 18 us, at tt and ss_cold the first after the start-up burst, which ends some
* 15 and 17 us after EN, and at ff_hot a later one, as there a second burst follows the start-up burst within 2.5 us
.csparam stop=18u
* With no load the pump idles for microseconds between bursts. The guard holds the step to the busy step across
* bursts and decisions, where longer steps stopped runs on "timestep too small" (doc/failures/whole-circuit-timestep.rst),
* and lets it grow to 10 ns elsewhere; benches/rerun.py runs a deck that stops again with a shorter busy step.
.param busy_step=0.1n
.include step_guard.spice
.csparam maxstep=10n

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
