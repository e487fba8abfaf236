word-line pump start-up, regulation and load step
.include ../circuits/wlpump.spice

* supply and bench inputs through their source impedance
vsupply supply 0 {vdd}
* the macro's share of the core grid
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 1k
ibias 0 ibias {ibias}
* EN rises once the operating point is found
venable enable 0 pwl(0 0 20n 0 21n {vdd})
renable enable en 1k
vselect select 0 {sel*vdd}
rselect select sel 1k

* load: 10 uA from enable, 200 uA from 1.5 us with a 10 ns edge
* Start-ups took at most 0.76 us in the sign-off run of 34bb040, so the step comes before the 5 us limit to
* shorten the run; a start-up still outside the band at the step prints no start-up time, which fails its row.
cload vboot 0 100p
iload vboot 0 pwl(0 0 20n 0 30n 10u 1.5u 10u 1.51u 200u)

xdut vdd 0 vboot vref ibias en sel wlpump

* Steps of 0.2 ns and more across a comparator decision stopped runs on "timestep too small", and 0.1 ns
* stopped one run in 36 (doc/failures/whole-circuit-timestep.rst); benches/rerun.py runs a deck that stops
* again with a shorter busy step. The run is busy throughout, so the busy step is its maximum step.
.param busy_step=0.1n
.csparam maxstep={busy_step}

.control
set num_threads=1
save v(vboot) v(en) v(vdd) v(xdut.v1) v(xdut.xcore.park)
foreach s 0 1 2 3 4
  save v(xdut.p{$s}) v(xdut.pb{$s}) v(xdut.well1_{$s}) v(xdut.well2_{$s})
  save v(xdut.xcore.xs{$s}_a1) v(xdut.xcore.xs{$s}_b1) v(xdut.xcore.xs{$s}_a2) v(xdut.xcore.xs{$s}_b2)
end
tran 1n 2.5u 0 $&maxstep

* plates, wells and phases for the device voltages and junctions
* The plates carry the flat names of the core's extraction, xs0_a1 for the schematic's xs0.a1.
let vboot = v(vboot)
let en = v(en)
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
wrdata function.txt vboot en $columns
rusage all
.endc
.end
