* the kit's MOS subcircuits compute junction areas and perimeters from w and ng when as and ad are left at 0
.subckt comparator VDD VSS INP INN IBIAS EN RUN NBIAS

* bias diode and ring bias
* the 2u/1u diode is the unit that every current sink below copies
xbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* about 65 kOhm and 0.15 pF keep the ring's kickback off the diode gate
xrfilter IBIAS NBIAS VSS rhigh w=0.5u l=20u
xcfilter NBIAS VSS cap_cmim w=10u l=10u

* tail
* four units idle, twelve more while RUN is high
xtailidle tailidle IBIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=4
xtailrun tailrun IBIAS VSS VSS sg13_lv_nmos w=24u l=1u ng=12
* switch the drains, not the sources: a source switch kicks the IBIAS gate by some 20 mV at each RUN edge
* minimum switches: they pass at most 12 uA at under 50 mV
xenable tail EN tailidle VSS sg13_lv_nmos w=1u l=0.13u ng=1
xboost tail BOOST tailrun VSS sg13_lv_nmos w=2u l=0.13u ng=1

* boost, a copy of RUN about 0.1 ns late
* Driven from RUN itself, the boost switches took part in the decision that sets RUN, a loop through the output
* buffers' gain with no delay, and whole-circuit runs stopped inside such decisions on "timestep too small".
* 10 kOhm into the boost gates and a 1 um2 gate make the boost follow the decision instead.
xboost_delay RUN BOOST VSS rhigh w=0.5u l=3.7u
xboost_hold VSS BOOST VSS VSS sg13_lv_nmos w=1u l=1u ng=1

* input pair
* 8u/0.5u gives 4 um2 per side for about 2.8 mV of pair offset and stays near weak inversion at 8 uA a side
xinp draina INP tail VSS sg13_lv_nmos w=8u l=0.5u ng=2
xinn drainb INN tail VSS sg13_lv_nmos w=8u l=0.5u ng=2
* cascodes keep the pair's drain capacitance off the latch nodes; their gates sit at VDD
xcascodea latcha VDD draina VSS sg13_lv_nmos w=2u l=0.13u ng=1
xcascodeb latchb VDD drainb VSS sg13_lv_nmos w=2u l=0.13u ng=1

* level shift
* the followers drive the load gates 0.2 to 0.4 V below the latch nodes, so the loads work at 0.2 to 0.35 V drain-source
* the latch nodes then swing about 0.1 V instead of a threshold, which sets the speed
* 4u/0.5u: a narrower follower shifts further and leaves the loads too little drain-source voltage when hot
xfollowa VDD latcha gatea VSS sg13_lv_nmos w=4u l=0.5u ng=1
xfollowb VDD latchb gateb VSS sg13_lv_nmos w=4u l=0.5u ng=1
* quarter-unit sinks, 1u/2u, idle and three more quarters while RUN is high, so the shift tracks the load current
* short sinks keep the gate area on the IBIAS node small, so it settles to 1 mV within about 100 ns of a RUN edge
xsinkidlea sinkidlea IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
xsinkidleb sinkidleb IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1
* minimum switches in series with the sinks
xsinkenablea gatea EN sinkidlea VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsinkenableb gateb EN sinkidleb VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsinkruna sinkruna IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=3
xsinkrunb sinkrunb IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=3
xsinkboosta gatea BOOST sinkruna VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsinkboostb gateb BOOST sinkrunb VSS sg13_lv_nmos w=1u l=0.13u ng=1
* EN low lifts the load gates to VDD, which turns off the loads and the second stage; minimum size, as they only park
xparkga gatea EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xparkgb gateb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* loads
* diode loads small for little gate capacitance; 0.35u length keeps their offset share under the pair's
xdiodea latcha gatea VDD VDD sg13_lv_pmos w=0.5u l=0.35u ng=1
xdiodeb latchb gateb VDD VDD sg13_lv_pmos w=0.5u l=0.35u ng=1
* cross-coupled loads 1.36 times the diodes set the hysteresis at about 4.5 mV at the typical corner
xcrossa latcha gateb VDD VDD sg13_lv_pmos w=0.68u l=0.35u ng=1
xcrossb latchb gatea VDD VDD sg13_lv_pmos w=0.68u l=0.35u ng=1

* second stage
* mirrors of the two loads, 0.5u/0.25u: about the diodes' current at a short length for speed, compared through an nmos mirror
* the nmos mirror is 1u/0.5u, long enough to match and short enough to follow within a nanosecond
xmirrora mirror gatea VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1
xmirrorb stage2 gateb VDD VDD sg13_lv_pmos w=0.5u l=0.25u ng=1
xsinkdiode mirror mirror VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xsinkout stage2 mirror VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* EN low holds the stage output high, so RUN stays low; minimum size, as it fights nothing
xholdoff stage2 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* output inverters
* three inverters rising in size by about three drive the ring and phase inputs from a weak node
xbuffer1n buffer1 stage2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuffer1p buffer1 stage2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuffer2n buffer2 buffer1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xbuffer2p buffer2 buffer1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xdriven RUN buffer2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xdrivep RUN buffer2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends comparator
