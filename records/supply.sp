supply ramp from 1.08 V to 1.32 V and back over 1 ms at 200 uA, real-number model
.include ../model/wlpump_model.spice

* VDD rises from 1.08 V to 1.32 V over 480 us from 20 us, and falls back over the next 480 us
vsupply supply 0 pwl(0 1.08 20u 1.08 500u 1.32 980u 1.08 1m 1.08)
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
iload vboot 0 200u

xdut vdd 0 vboot vref ibias en sel wlpump_model capacitance={capacitance} divider_resistance={divider_resistance}
.ic v(vboot)={0.99*(2.2+0.5*sel)}

.control
set num_threads=1
save v(vboot) v(xdut.run) i(vsupply)
* d_cosim's outputs come on time only with steps of at most 0.1 ns
tran 0.1n 1m 0 0.1n
set filetype=binary
write supply.raw v(vboot) v(xdut.run) i(vsupply)
rusage all
.endc
.end
