pump core alone at two forced levels of VBOOT, phases at the ring's frequency through the drivers' output resistance

.param edge=0.4n rdrive=100
.param half={period/2-edge}

vdd vdd 0 {vdd}
* VBOOT 3 % under its target, then 3 % over it
vboot vboot 0 pwl(0 {0.97*target} 600n {0.97*target} 610n {1.03*target} 1200n {1.03*target})

* phases, slice k rising at its tap's place in the period; slice 4 parked with SEL low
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

xcore vdd 0 vboot v1 vdd p0 pb0 p1 pb1 p2 pb2 p3 pb3 p4 pb4
+ well1_0 well2_0 well1_1 well2_1 well1_2 well2_2 well1_3 well2_3 well1_4 well2_4 pump_core
xwells vdd 0 v1 well1_0 well2_0 well1_1 well2_1 well1_2 well2_2 well1_3 well2_3 well1_4 well2_4 core_wells

.ic v(v1)={0.74*target}

.control
set num_threads=1
tran 0.1n 1200n 0 0.1n
let vboot = v(vboot)
let iboot = i(vboot)
* the drivers draw from VDD the charge that their sources deliver while high
let drive = 0 * vboot
foreach source vp0 vb0 vp1 vb1 vp2 vb2 vp3 vb3 vp4 vb4
  let d = -i({$source})
  let drive = drive + (d + abs(d)) / 2
end
let idd = -i(vdd) + drive
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pump.txt vboot iboot idd
.endc
.end
