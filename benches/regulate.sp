word-line pump regulation at a steady load
.include ../circuits/wlpump.spice
.include regulate_circuit.spice

* EN rises after the operating point, which a running ring would leave without a solution
venable enable 0 pwl(0 0 20n 0 21n {vdd})
renable enable en 1k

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
