model pump settling at a fixed load, comparator out of reach
.include ../../../model/wlpump_model.spice

vsupply vdd 0 1.2
vreference vref 0 0.8
ibias 0 ibias 1u
venable en 0 1.2
vselect sel 0 1.2

* load
cload vboot 0 100p
iload vboot 0 200u

xdut vdd 0 vboot vref ibias en sel wlpump_model capacitance=50p divider_resistance=3.4meg

.ic v(vboot)=1.2

.control
set num_threads=1
tran 0.1n 1u 0 0.1n
let vboot = v(vboot)
let pump_code = v(xdut.pump_code)
let supply_code = v(xdut.supply_code)
let run = v(xdut.run)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata build/model/cases/settle.txt vboot pump_code supply_code run
rusage all
.endc
.end
