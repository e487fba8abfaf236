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
save v(vboot) v(en) v(vdd) v(xdut.xcore.v1) v(xdut.xcore.park)
foreach s 0 1 2 3 4
  save v(xdut.p{$s}) v(xdut.pb{$s})
  save v(xdut.xcore.xs{$s}.a1) v(xdut.xcore.xs{$s}.b1) v(xdut.xcore.xs{$s}.n1)
  save v(xdut.xcore.xs{$s}.a2) v(xdut.xcore.xs{$s}.b2) v(xdut.xcore.xs{$s}.n2)
end
tran 1n 2.5u 0 $&maxstep

let vboot = v(vboot)
let en = v(en)
let vdd = v(vdd)
let v1 = v(xdut.xcore.v1)
let park = v(xdut.xcore.park)

* largest terminal-to-terminal voltage of the hv and lv devices
* The lv devices all sit between VDD and VSS, so their worst pairs are the rails and the phase lines.
let hv = 0 * vboot
let lv = abs(vdd)
foreach pair v1 vboot vboot-vdd
  let d = abs({$pair})
  let hv = (hv + d + abs(hv - d)) / 2
end
let forward = 0 * vboot - 10
foreach s 0 1 2 3 4
  let a1 = v(xdut.xcore.xs{$s}.a1)
  let b1 = v(xdut.xcore.xs{$s}.b1)
  let n1 = v(xdut.xcore.xs{$s}.n1)
  let a2 = v(xdut.xcore.xs{$s}.a2)
  let b2 = v(xdut.xcore.xs{$s}.b2)
  let n2 = v(xdut.xcore.xs{$s}.n2)
  let p = v(xdut.p{$s})
  let pb = v(xdut.pb{$s})
  foreach pair a1 b1 a2 b2 a1-b1 a1-vdd b1-vdd v1-a1 v1-b1 v1-n1 a1-n1 b1-n1 n1 a2-b2 a2-v1 b2-v1 vboot-a2 vboot-b2 vboot-n2 a2-n2 b2-n2 n2
    let d = abs({$pair})
    let hv = (hv + d + abs(hv - d)) / 2
  end
  foreach pair p pb p-vdd pb-vdd
    let d = abs({$pair})
    let lv = (lv + d + abs(lv - d)) / 2
  end

  * p+ diffusions against their shared n-well
  foreach pair a1-n1 b1-n1 v1-n1 park-n1 a2-n2 b2-n2 vboot-n2 park-n2
    let d = {$pair}
    let forward = (forward + d + abs(forward - d)) / 2
  end
end
let stress = 100 * (hv / 3.3 + lv / 1.65 + abs(hv / 3.3 - lv / 1.65)) / 2

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata function.txt vboot en stress forward
rusage all
.endc
.end
