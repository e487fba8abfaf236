word-line pump disabled and enabled again under load
.include ../circuits/wlpump.spice
.include regulate_circuit.spice

* EN falls after 0.3 us of regulation, stays low for 0.8 us, and rises 0.9 us before the end
* At 200 uA into 150 pF VBOOT falls about 1.3 V/us, so 0.8 us takes it at least a third below either target.
venable enable 0 pwl(0 0 20n 0 21n {vdd} 300n {vdd} 310n 0 1.1u 0 1.11u {vdd})
renable enable en 1k

* Steps of 0.2 ns and more across a comparator decision stopped runs on "timestep too small"
* (doc/failures/whole-circuit-timestep.rst); benches/rerun.py runs a deck that stops again with a shorter busy step.
.param busy_step=0.1n
.csparam maxstep={busy_step}

.control
set num_threads=1
save v(vboot) v(en) v(xdut.run) v(vdd) v(xdut.v1) v(xdut.xcore.park)
foreach s 0 1 2 3 4
  save v(xdut.p{$s}) v(xdut.pb{$s}) v(xdut.well1_{$s}) v(xdut.well2_{$s})
  save v(xdut.xcore.xs{$s}_a1) v(xdut.xcore.xs{$s}_b1) v(xdut.xcore.xs{$s}_a2) v(xdut.xcore.xs{$s}_b2)
end

tran 1n 2.0u 0 $&maxstep

let vboot = v(vboot)
let en = v(en)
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
wrdata enable.txt vboot en run $columns
rusage all
.endc
.end
