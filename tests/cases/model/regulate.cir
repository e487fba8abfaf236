model regulation at 200 uA, SEL high
.include ../../../model/wlpump_model.spice

* supply and bench inputs through their source impedance, as in the whole-circuit regulate bench
vsupply supply 0 1.2
rsupply supply vdd 1
vreference reference 0 0.8
rreference reference vref 1k
ibias 0 ibias 1u
venable enable 0 1.2
renable enable en 1k
vselect select 0 1.2
rselect select sel 1k

* load
cload vboot 0 100p
iload vboot 0 200u

xdut vdd 0 vboot vref ibias en sel wlpump_model capacitance=50p divider_resistance=3.4meg

* start 1 % under the target, so the first burst begins at once
.ic v(vboot)=2.673

.control
set num_threads=1
tran 0.1n 10u 0 0.1n
let vboot = v(vboot)
let idd = -i(vsupply)
let run = v(xdut.run)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata build/model/cases/regulate.txt vboot idd run
rusage all
.endc
.end
