drawn pump core alone at 200 uA, every running slice clocked through the drivers' output resistance

.param period=6.667n edge=0.4n rdrive=100
.param half={period/2-edge}

* supply and load
vdd vdd 0 {vdd}
* load ramps in so that the operating point has no load to carry
iload vboot 0 pwl(0 0 20n 200u)
cload vboot 0 100p

* phases, slice k rising at its tap's place in the period
* Slice 4 is parked with SEL low, as its phase generator would be.
vp0 p0s 0 pulse(0 {vdd} {0.0*period} {edge} {edge} {half} {period})
vb0 pb0s 0 pulse({vdd} 0 {0.0*period} {edge} {edge} {half} {period})
vp1 p1s 0 pulse(0 {vdd} {0.6*period} {edge} {edge} {half} {period})
vb1 pb1s 0 pulse({vdd} 0 {0.6*period} {edge} {edge} {half} {period})
vp2 p2s 0 pulse(0 {vdd} {0.2*period} {edge} {edge} {half} {period})
vb2 pb2s 0 pulse({vdd} 0 {0.2*period} {edge} {edge} {half} {period})
vp3 p3s 0 pulse(0 {vdd} {0.8*period} {edge} {edge} {half} {period})
vb3 pb3s 0 pulse({vdd} 0 {0.8*period} {edge} {edge} {half} {period})
vp4 p4s 0 pulse(0 {vdd*sel} {0.4*period} {edge} {edge} {half} {period})
vb4 pb4s 0 pulse({vdd} {vdd*(1-sel)} {0.4*period} {edge} {edge} {half} {period})
rp0 p0s p0 {rdrive}
rb0 pb0s pb0 {rdrive}
rp1 p1s p1 {rdrive}
rb1 pb1s pb1 {rdrive}
rp2 p2s p2 {rdrive}
rb2 pb2s pb2 {rdrive}
rp3 p3s p3 {rdrive}
rb3 pb3s pb3 {rdrive}
rp4 p4s p4 {rdrive}
rb4 pb4s pb4 {rdrive}

.include ../circuits/core_wells.spice
xcore vdd 0 vboot v1 vdd p0 pb0 p1 pb1 p2 pb2 p3 pb3 p4 pb4
+ well1_0 well2_0 well1_1 well2_1 well1_2 well2_2 well1_3 well2_3 well1_4 well2_4 pump_core
xwells vdd 0 v1 well1_0 well2_0 well1_1 well2_1 well1_2 well2_2 well1_3 well2_3 well1_4 well2_4 core_wells

* start at the target
* With SEL high the mean settles within 0.5 mV in 0.8 us at every corner. With SEL low the floating plates and wells
* of the parked slice drift for microseconds and VBOOT still rises at the end, so the figure is a lower bound.
.ic v(vboot)={2.2+0.5*sel} v(v1)=1.9

.control
set num_threads=1
save v(vboot)
tran 100p 1u
let vboot = v(vboot)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata core.txt vboot
rusage all
.endc
.end
