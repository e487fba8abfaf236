word-line pump regulation at a steady load
.include ../circuits/wlpump.spice
.include regulate_circuit.spice

* 0.3 us to settle and 1 us measured
.csparam stop=1.3u
* Steps of 0.2 ns and more across a comparator decision or a running ring stopped runs on "timestep too small",
* and 0.1 ns stopped one run in 36 (doc/failures/whole-circuit-timestep.rst); benches/rerun.py runs a deck that
* stops again with a shorter busy step. Under load the pump is busy a fifth to a half of the time, so the busy
* step is the maximum step throughout.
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
wrdata regulate.txt vboot idd run
rusage all
.endc
.end
