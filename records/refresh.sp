word-line bursts of a refresh cycle over 1 ms, real-number model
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
* 10 uA of leakage, and 16 refresh bursts a millisecond, one each 62.5 us from 20 us; each burst opens
* 32 word lines 50 ns apart, and each opening draws 200 uA for 25 ns
cload vboot 0 100p
vlines lines 0 pulse(0 1 0 1n 1n 24n 50n)
vwindow window 0 pulse(0 1 20u 1n 1n 1.6u 62.5u)
bload vboot 0 i = 10u + 200u * v(lines) * v(window)

xdut vdd 0 vboot vref ibias en sel wlpump_model capacitance={capacitance} divider_resistance={divider_resistance}
.ic v(vboot)={0.99*(2.2+0.5*sel)}

.control
set num_threads=1
save v(vboot) v(xdut.run) i(vsupply)
* d_cosim's outputs come on time only with steps of at most 0.1 ns
tran 0.1n 1m 0 0.1n
set filetype=binary
write refresh.raw v(vboot) v(xdut.run) i(vsupply)
rusage all
.endc
.end
