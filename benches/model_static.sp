the static load on VBOOT between bursts: divider ratio and resistance, capacitance on VBOOT

vdd vdd 0 {vdd}
vselect sel 0 {sel*vdd}

* both sources hold VBOOT at its target, then ramp it 0.1 V in 10 ns, so that each pF on it draws 10 uA, and hold it

* divider alone, for its ratio and resistance, and for the tap's fast ratio and its relaxation after the ramp
vdivider vboot 0 pwl(0 {target} 40n {target} 50n {target+0.1} 1u {target+0.1})
xdivider vboot 0 sel tap divider

* divider and pump core, for the capacitance on VBOOT
* The core is enabled and frozen as between bursts, each slice with P low and PB high. At its operating point its
* flying capacitors' top plates sit lower than between bursts, so some of its leakage at 125 C is drawn from VBOOT
* here; the capacitance is taken from the change of the current on a fast ramp, which leaves most of that leakage out.
vcore vcore 0 pwl(0 {target} 40n {target} 50n {target+0.1} 1u {target+0.1})
xdividercopy vcore 0 sel tapcopy divider
xcore vdd 0 vcore v1 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ well1_0 well2_0 well1_1 well2_1 well1_2 well2_2 well1_3 well2_3 well1_4 well2_4 pump_core
xwells vdd 0 v1 well1_0 well2_0 well1_1 well2_1 well1_2 well2_2 well1_3 well2_3 well1_4 well2_4 core_wells

.control
set num_threads=1
tran 0.1n 1u 0 0.1n
let vboot = v(vboot)
let tap = v(tap)
let idivider = -i(vdivider)
let icore = -i(vcore)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata static.txt vboot tap idivider icore
rusage all
.endc
.end
