model trip points, strong pump and a slow load, SEL low then high
.include ../../../model/wlpump_model.spice

vsupply vdd 0 1.2
vreference vref 0 0.8
ibias 0 ibias 1u
venable en 0 1.2
vselect sel 0 pwl(0 0 3u 0 3.001u 1.2)

* load
cload vboot 0 100p
iload vboot 0 20u

xdut vdd 0 vboot vref ibias en sel wlpump_model capacitance=50p divider_resistance=3.4meg

.ic v(vboot)=1.2

.control
set num_threads=1
tran 0.1n 6u 0 0.1n
let vboot = v(vboot)
let run = v(xdut.run)
let sel = v(sel)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata build/model/cases/trip.txt vboot run sel
rusage all
.endc
.end
