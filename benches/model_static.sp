the static load on VBOOT between bursts: divider ratio and resistance, capacitance on VBOOT

vdd vdd 0 {vdd}
vselect sel 0 {sel*vdd}

* VBOOT held at its target, then ramped 0.1 V in 100 ns, so that each pF on it draws 1 uA
vboot vboot 0 pwl(0 {target} 40n {target} 140n {target+0.1} 160n {target+0.1})

xdivider vboot 0 sel tap divider
* the pump core enabled and frozen between bursts, each slice with P low and PB high
xcore vdd 0 vboot vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd pump_core

.control
set num_threads=1
tran 0.5n 160n 0 1n
let vboot = v(vboot)
let tap = v(tap)
let iboot = -i(vboot)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata static.txt vboot tap iboot
.endc
.end
