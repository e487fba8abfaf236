comparator block bench

* supplies
* the comparator has its own supply so that its current is measured alone
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibias 0 ibias {ibias}

* reference
* about 10 kOhm and 0.2 pF stand in for the reference output and its filter
vref refsource 0 {vref}
xrref refsource ref 0 rhigh w=0.5u l=3u
xcref ref 0 cparasitic c=200f

* tap
* the divider tap: about 10 kOhm and 0.2 pF
* held 10 mV high until 300 ns, down at 0.25 mV/ns, held until 600 ns, up at 1.3 mV/ns,
* held until 800 ns, then down in 10 ns so that RUN is high when EN falls
* The model bench runs the ramps at the slopes of the regulating pump by setting fall_ramp and rise_ramp at the end.
.param above={vref+0.01} below={vref-0.01} fall_ramp=80n rise_ramp=15.4n
vtap tapsource 0 pwl(0 {above} 300n {above} {300n+fall_ramp} {below} 600n {below} {600n+rise_ramp} {above} 800n {above}
+ 810n {below} 1500n {below})
xrtap tapsource tap 0 rhigh w=0.5u l=3u
xctap tap 0 cparasitic c=200f

* enable
* low from 1000 ns to 1400 ns with 1 ns edges
ven ensource 0 pwl(0 {vdd} 1000n {vdd} 1001n 0 1400n 0 1401n {vdd})
xren ensource en 0 rhigh w=0.5u l=1.5u
xcen en 0 cparasitic c=10f

xdut vdd 0 ref tap ibias en run nbias comparator

* loads
* the ring's NAND input and five phase generators, as six inverters and their wiring
xloadn1 load1 run 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xloadp1 load1 run vload vload sg13_lv_pmos w=1u l=0.13u ng=1
xloadn2 load2 run 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xloadp2 load2 run vload vload sg13_lv_pmos w=1u l=0.13u ng=1
xloadn3 load3 run 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xloadp3 load3 run vload vload sg13_lv_pmos w=1u l=0.13u ng=1
xloadn4 load4 run 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xloadp4 load4 run vload vload sg13_lv_pmos w=1u l=0.13u ng=1
xloadn5 load5 run 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xloadp5 load5 run vload vload sg13_lv_pmos w=1u l=0.13u ng=1
xloadn6 load6 run 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xloadp6 load6 run vload vload sg13_lv_pmos w=1u l=0.13u ng=1
xwire run 0 cparasitic c=30f
* NBIAS drives the ring's current sources, here one gate of the ring's size
xringsink vload nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* Raise the dc iteration limit, because at each trip the last point is a poor start, and at the default
* ngspice writes the point unconverged (seen at ss, 125 C and 1.08 V).
option itl2=500
* static trip points
* a dc sweep follows its own branch until that branch ends, so an upward and a downward sweep trace the hysteresis
let low = @vref[dc] - 0.01
let high = @vref[dc] + 0.01
dc vtap $&low $&high 0.05m
wrdata sweep_up.txt v(tap) v(run) v(ref)
dc vtap $&high $&low -0.05m
wrdata sweep_down.txt v(tap) v(run) v(ref)
* sequence
tran 0.05n 1500n
wrdata comparator.txt v(tap) v(run) v(en) v(nbias) i(vdd)
rusage totalcputime
.endc
.end
