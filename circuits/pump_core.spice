.subckt pump_slice VDD VSS PARK V1 VBOOT P PB N1 N2

* stage 1 flying capacitors
* 2.8 pF: at ss_cold and 200 uA the core alone gives 2.75, 2.81, 2.85 and 2.88 V with SEL high at 2.0, 2.4, 2.8
* and 3.2 pF, and a part with the +3-sigma offset needs about 2.79 V to reach its upper trip.
xca1 A1 P cap_cmim w=43u l=43u
xcb1 B1 PB cap_cmim w=43u l=43u

* stage 1 input switches, isolated p-well on VDD
* The isolation box and the well junctions are in core_wells, because Magic extracts neither.
* The kit's MOS subcircuits compute junction areas and perimeters from w and ng.
* 24 um: at ss_cold a wider switch cost more swing in plate capacitance than it saved in resistance
xna1 A1 B1 VDD VDD sg13_hv_nmos w=24u l=0.6u ng=4
xnb1 B1 A1 VDD VDD sg13_hv_nmos w=24u l=0.6u ng=4

* stage 1 output switches in the shared well N1
* 72 um: 48 and 96 um both gave less VBOOT at ss_cold in one range or the other
xpa1 V1 B1 A1 N1 sg13_hv_pmos w=72u l=0.5u ng=12
xpb1 V1 A1 B1 N1 sg13_hv_pmos w=72u l=0.5u ng=12

* stage 1 well selectors
* Each plate charges the well through a PMOS gated by the other plate, so the well follows the higher plate.
* 2 um: 6 um lowered the first burst after an idle at ff_hot with SEL low only from 543 to 494 mV above the well,
* and cost 8 to 9 mV of VBOOT at ss_cold and 200 uA
xsa1 N1 B1 A1 N1 sg13_hv_pmos w=2u l=0.5u
xsb1 N1 A1 B1 N1 sg13_hv_pmos w=2u l=0.5u

* stage 1 well rest
* The tie is fed from PARK, not VDD: it holds the well at VDD while disabled, and once enabled its p+ sits at 0 V,
* so a well that the selectors pull below VDD on the way up never forward-biases it. It lets go once VBOOT passes the well.
xtie1 N1 VBOOT PARK N1 sg13_hv_pmos w=1u l=1u

* stage 2 flying capacitors, on the opposite phase to stage 1
xca2 A2 PB cap_cmim w=43u l=43u
xcb2 B2 P cap_cmim w=43u l=43u

* stage 2 input switches, isolated p-well on V1
xna2 A2 B2 V1 V1 sg13_hv_nmos w=24u l=0.6u ng=4
xnb2 B2 A2 V1 V1 sg13_hv_nmos w=24u l=0.6u ng=4

* stage 2 output switches in the shared well N2
xpa2 VBOOT B2 A2 N2 sg13_hv_pmos w=72u l=0.5u ng=12
xpb2 VBOOT A2 B2 N2 sg13_hv_pmos w=72u l=0.5u ng=12

* stage 2 well selectors
xsa2 N2 B2 A2 N2 sg13_hv_pmos w=2u l=0.5u
xsb2 N2 A2 B2 N2 sg13_hv_pmos w=2u l=0.5u

* stage 2 well rest
xtie2 N2 VBOOT PARK N2 sg13_hv_pmos w=1u l=1u

* plate rest
* While the pump is disabled these pull each plate down until the input switch's n+ drain conducts into its p-well,
* 0.55 to 0.61 V below the stage input, so that the first edges after EN start with the wells ahead of the plates.
* The plates then rest on that junction. Without these devices the first edges from rest took the plates 390 and
* 501 mV above their wells at tt (SEL high) and ff_hot (SEL low); with them the worst junction reaches 230 and 364 mV.
* 60 um long, so that the ties still hold the wells near VDD at tt.
xrest_a1 A1 PARK VSS VSS sg13_hv_nmos w=0.3u l=60u
xrest_b1 B1 PARK VSS VSS sg13_hv_nmos w=0.3u l=60u
xrest_a2 A2 PARK VSS VSS sg13_hv_nmos w=0.3u l=60u
xrest_b2 B2 PARK VSS VSS sg13_hv_nmos w=0.3u l=60u

.ends pump_slice

.subckt pump_core VDD VSS VBOOT V1 EN P0 PB0 P1 PB1 P2 PB2 P3 PB3 P4 PB4
+ WELL1_0 WELL2_0 WELL1_1 WELL2_1 WELL1_2 WELL2_2 WELL1_3 WELL2_3 WELL1_4 WELL2_4

* park signal, high while disabled
* The ten ties pour well charge into PARK until VBOOT overtakes the wells, so its pull-down must hold it at ground.
xpark_up PARK EN VDD VDD sg13_hv_pmos w=2u l=0.5u
* 40 um: with 4 um PARK fell through the ties' threshold over some 10 ns, and whole-circuit runs stopped there on
* "timestep too small" in four of six runs with no load; with ten times the pull-down all four passed.
xpark_down PARK EN VSS VSS sg13_hv_nmos w=40u l=0.6u ng=8

* slices, one for each ring tap
xs0 VDD VSS PARK V1 VBOOT P0 PB0 WELL1_0 WELL2_0 pump_slice
xs1 VDD VSS PARK V1 VBOOT P1 PB1 WELL1_1 WELL2_1 pump_slice
xs2 VDD VSS PARK V1 VBOOT P2 PB2 WELL1_2 WELL2_2 pump_slice
xs3 VDD VSS PARK V1 VBOOT P3 PB3 WELL1_3 WELL2_3 pump_slice
xs4 VDD VSS PARK V1 VBOOT P4 PB4 WELL1_4 WELL2_4 pump_slice

* reservoir, six units under the MIM.g area limit
* 50 pF beside the 100 pF load cuts the overshoot of a burst by a third
xr0 VBOOT VSS cap_cmim w=74.5u l=74.5u
xr1 VBOOT VSS cap_cmim w=74.5u l=74.5u
xr2 VBOOT VSS cap_cmim w=74.5u l=74.5u
xr3 VBOOT VSS cap_cmim w=74.5u l=74.5u
xr4 VBOOT VSS cap_cmim w=74.5u l=74.5u
xr5 VBOOT VSS cap_cmim w=74.5u l=74.5u

* precharge of the rails from VDD
* The divider holds a parked VBOOT near 0 V; these diodes lift V1 and VBOOT to about a threshold below VDD before the
* first packet, so that the load never pulls VBOOT below ground. Both are off once the pump runs.
xprecharge1 VDD VDD V1 VSS sg13_hv_nmos w=4u l=0.6u
xprecharge2 VDD VDD VBOOT VSS sg13_hv_nmos w=4u l=0.6u

.ends pump_core
