divider tap on a start-up ramp of VBOOT

* VBOOT from the precharge level up a start-up ramp to 5 % over the target, then held
.param target={2.2+0.5*sel}
.param top={1.05*target}
.param rise={(top-0.6)/slope}
vvboot vboot 0 pwl(0 0.6 20n 0.6 {20n+rise} {top} {20n+rise+3u} {top})
vselect select 0 {sel*vdd}
rselect select sel 1k

xdivider vboot 0 sel tap divider

* tap loaded by the comparator's input pair, about 20 fF of gate
xinput 0 tap 0 0 sg13_lv_nmos w=8u l=0.5u ng=2

.csparam stop={20n+rise+3u}

.control
set num_threads=1
save v(vboot) v(tap)
tran 1n $&stop 0 5n
let vboot = v(vboot)
let tap = v(tap)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata divider.txt vboot tap
rusage all
.endc
.end
