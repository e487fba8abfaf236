10 to 200 uA load steps at 1 MHz over 100 us, real-number model
.include ../model/wlpump_model.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vreference reference 0 0.8
rreference reference vref 1k
ibias 0 ibias 1u
* EN high from the start, SEL by the run
renable vdd en 1k
vselect select 0 {sel*vdd}
rselect select sel 1k

* load
cload vboot 0 100p
* 10 uA and 200 uA, 500 ns each, with 10 ns edges
iload vboot 0 pulse(10u 200u 10u 10n 10n 490n 1u)

xdut vdd 0 vboot vref ibias en sel wlpump_model capacitance={capacitance} divider_resistance={divider_resistance}
.ic v(vboot)={0.99*(2.2+0.5*sel)}

.control
set num_threads=1
save v(vboot) v(xdut.run) i(vsupply)
* d_cosim's outputs come on time only with steps of at most 0.1 ns
tran 0.1n 100u 0 0.1n
set filetype=binary
write steps.raw v(vboot) v(xdut.run) i(vsupply)
rusage all
.endc
.end
