word-line pump regulation with no load
.include ../circuits/wlpump.spice
.include regulate_circuit.spice

* EN rises after the operating point, which a running ring would leave without a solution
venable enable 0 pwl(0 0 20n 0 21n {vdd})
renable enable en 1k

* The window is the last whole burst cycle, and 28 us make it one that a burst after a whole idle opens. The start-up
* burst, from 1 % under the target, overshoots less than a burst after an idle: the next bursts end 8.6 to 11.7 us
* after EN at tt and ss_cold, and at ff_hot a second burst follows within 2.1 us and a third 10 to 12 us later.
.csparam stop=28u
* With no load the pump idles for microseconds between bursts. The guard holds the step to the busy step across
* bursts and decisions, where longer steps stopped runs on "timestep too small" (doc/failures/whole-circuit-timestep.rst),
* and lets it grow to 10 ns elsewhere; benches/rerun.py runs a deck that stops again with a shorter busy step.
.param busy_step=0.1n
.include step_guard.spice
.csparam maxstep=10n

.control
set num_threads=1
save v(vboot) v(xdut.run) i(vsupply) v(vdd) v(xdut.v1) v(xdut.xcore.park)
foreach s 0 1 2 3 4
  save v(xdut.p{$s}) v(xdut.pb{$s}) v(xdut.well1_{$s}) v(xdut.well2_{$s})
  save v(xdut.xcore.xs{$s}_a1) v(xdut.xcore.xs{$s}_b1) v(xdut.xcore.xs{$s}_a2) v(xdut.xcore.xs{$s}_b2)
end

tran 1n $&stop 0 $&maxstep

let vboot = v(vboot)
let idd = -i(vsupply)
let run = v(xdut.run)

* plates, wells and phases for the device voltages and junctions
* The plates carry the flat names of the core's extraction, xs0_a1 for the schematic's xs0.a1.
let vdd = v(vdd)
let v1 = v(xdut.v1)
let park = v(xdut.xcore.park)
set columns = ( vdd v1 park )
foreach s 0 1 2 3 4
  let a1_{$s} = v(xdut.xcore.xs{$s}_a1)
  let b1_{$s} = v(xdut.xcore.xs{$s}_b1)
  let a2_{$s} = v(xdut.xcore.xs{$s}_a2)
  let b2_{$s} = v(xdut.xcore.xs{$s}_b2)
  let n1_{$s} = v(xdut.well1_{$s})
  let n2_{$s} = v(xdut.well2_{$s})
  let p_{$s} = v(xdut.p{$s})
  let pb_{$s} = v(xdut.pb{$s})
  set columns = ( $columns a1_{$s} b1_{$s} a2_{$s} b2_{$s} n1_{$s} n2_{$s} p_{$s} pb_{$s} )
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata regulate.txt vboot idd run $columns
rusage all
.endc
.end
