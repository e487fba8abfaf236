the real-number model through a load step from 10 to 200 uA, as in the transistor-level step deck
.include ../model/wlpump_model.spice

* supply and bench inputs through their source impedance
vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 1k
ibias 0 ibias {ibias}
venable enable 0 pwl(0 0 20n 0 21n {vdd})
renable enable en 1k
vselect select 0 {sel*vdd}
rselect select sel 1k

* load: 10 uA, and 190 uA more in 10 ns at the step
.param step=200n
cload vboot 0 100p
iload vboot 0 pwl(0 10u {step} 10u {step+10n} 200u)

* The model library is build/model/wlpump.so under the run's folder, and its parameter file is named by
* WLPUMP_PARAMETERS; benches/model.py sets up both.
xdut vdd 0 vboot vref ibias en sel wlpump_model capacitance={capacitance} divider_resistance={divider_resistance}

* start 1 % over the target, so that the pump first runs after the step, as in the transistor-level deck
.ic v(vboot)={1.01*(2.2+0.5*sel)}

.control
set num_threads=1
* d_cosim's outputs come on time only with steps of at most 0.1 ns
tran 0.1n 1.5u 0 0.1n
let vboot = v(vboot)
let idd = -i(vsupply)
let run = v(xdut.run)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model.txt vboot idd run
rusage all
.endc
.end
