* supply and bench inputs through their source impedance
vsupply supply 0 {vdd}
* the macro's share of the core grid
rsupply supply vdd 1
vreference reference 0 {vref}
rreference reference vref 1k
ibias 0 ibias {ibias}
vselect select 0 {sel*vdd}
rselect select sel 1k

* load
cload vboot 0 100p
iload vboot 0 {iload}

xdut vdd 0 vboot vref ibias en sel wlpump

* start 1 % under the target, so the first burst begins at once after EN; a deck may set start_level after its include
.param start_level=0.99
.ic v(vboot)={start_level*(2.2+0.5*sel)} v(xdut.v1)={0.99*(1.6+0.4*sel)}
* the wells start at their stage outputs, where a part that has regulated holds them; a well left at its operating
* point would start a parked slice's wells far below its stage outputs
.ic v(xdut.well1_0)={0.99*(1.6+0.4*sel)} v(xdut.well1_1)={0.99*(1.6+0.4*sel)} v(xdut.well1_2)={0.99*(1.6+0.4*sel)}
+ v(xdut.well1_3)={0.99*(1.6+0.4*sel)} v(xdut.well1_4)={0.99*(1.6+0.4*sel)}
.ic v(xdut.well2_0)={0.99*(2.2+0.5*sel)} v(xdut.well2_1)={0.99*(2.2+0.5*sel)} v(xdut.well2_2)={0.99*(2.2+0.5*sel)}
+ v(xdut.well2_3)={0.99*(2.2+0.5*sel)} v(xdut.well2_4)={0.99*(2.2+0.5*sel)}
