model codes at both ends of their range, VBOOT and VDD forced
.include ../../../model/wlpump_model.spice

* six phases of 200 ns, each switching at its start
* VBOOT 0 V, 3.4 V, 3.4 V, 0 V, -0.2 V, 1 V; SEL low, low, high, high, low, low; VDD 1.2 V but 2.2 V in the last
vsupply vdd 0 pwl(0 1.2 1u 1.2 1.001u 2.2)
vreference vref 0 0.8
ibias 0 ibias 1u
venable en 0 1.2
vselect sel 0 pwl(0 0 400n 0 401n 1.2 800n 1.2 801n 0)
vforce vboot 0 pwl(0 0 200n 0 201n 3.4 600n 3.4 601n 0 800n 0 801n -0.2 1u -0.2 1.001u 1)

xdut vdd 0 vboot vref ibias en sel wlpump_model capacitance=50p divider_resistance=3.4meg

.control
set num_threads=1
tran 0.1n 1.2u 0 0.1n
let vboot_code = v(xdut.vboot_code)
let vdd_code = v(xdut.vdd_code)
let pump_code = v(xdut.pump_code)
let supply_code = v(xdut.supply_code)
let run = v(xdut.run)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata build/model/cases/ends.txt vboot_code vdd_code pump_code supply_code run
rusage all
.endc
.end
