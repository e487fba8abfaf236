* supply and bench inputs through their source impedance
vsupply supply 0 {vdd}
* the macro's share of the core grid
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 1k
ibias 0 ibias {ibias}
* EN rises after the operating point, which a running ring would leave without a solution
venable enable 0 pwl(0 0 20n 0 21n {vdd})
renable enable en 1k
vselect select 0 {sel*vdd}
rselect select sel 1k

* load
cload vboot 0 100p
iload vboot 0 {iload}

xdut vdd 0 vboot vref ibias en sel wlpump

* start 1 % under the target, so the first burst begins at once
.ic v(vboot)={0.99*(2.2+0.5*sel)} v(xdut.xcore.v1)={0.99*(1.6+0.4*sel)}
