.subckt pump_slice VDD VSS PARK V1 VBOOT P PB

* stage 1 flying capacitors
* 2.8 pF: at ss_cold and 200 uA the core alone gives 2.75, 2.81, 2.85 and 2.88 V with SEL high at 2.0, 2.4, 2.8
* and 3.2 pF, and a part with the +3-sigma offset needs about 2.79 V to reach its upper trip.
xca1 A1 P cap_cmim w=43u l=43u
xcb1 B1 PB cap_cmim w=43u l=43u

* stage 1 input switches, isolated p-well on VDD
* The kit's MOS subcircuits compute junction areas and perimeters from w and ng.
* 24 um: at ss_cold a wider switch cost more swing in plate capacitance than it saved in resistance
xna1 A1 B1 VDD VDD sg13_hv_nmos w=24u l=0.6u ng=4
xnb1 B1 A1 VDD VDD sg13_hv_nmos w=24u l=0.6u ng=4
xia1 VDD VDD VSS isolbox w=14u l=18u

* stage 1 output switches in the shared well N1
* 72 um: 48 and 96 um both gave less VBOOT at ss_cold in one range or the other
xpa1 V1 B1 A1 N1 sg13_hv_pmos w=72u l=0.5u ng=12
xpb1 V1 A1 B1 N1 sg13_hv_pmos w=72u l=0.5u ng=12

* stage 1 well selectors
* Each plate charges the well through a PMOS gated by the other plate, so the well follows the higher plate.
* 2 um: 6 um lowered the first-edge peak by 25 mV at tt but took 70 mV from VBOOT at ss_cold with SEL low
xsa1 N1 B1 A1 N1 sg13_hv_pmos w=2u l=0.5u
xsb1 N1 A1 B1 N1 sg13_hv_pmos w=2u l=0.5u

* stage 1 well rest
* The tie is fed from PARK, not VDD: it holds the well at VDD while disabled, and once enabled its p+ sits at 0 V,
* so a well that the selectors pull below VDD on the way up never forward-biases it. It lets go once VBOOT passes the well.
xtie1 N1 VBOOT PARK N1 sg13_hv_pmos w=1u l=1u

* n-well to substrate junction, estimated, as no extracted device carries it
xwn1 N1 VSS cparasitic c=50f

* stage 2 flying capacitors, on the opposite phase to stage 1
xca2 A2 PB cap_cmim w=43u l=43u
xcb2 B2 P cap_cmim w=43u l=43u

* stage 2 input switches, isolated p-well on V1
xna2 A2 B2 V1 V1 sg13_hv_nmos w=24u l=0.6u ng=4
xnb2 B2 A2 V1 V1 sg13_hv_nmos w=24u l=0.6u ng=4
xia2 V1 V1 VSS isolbox w=14u l=18u

* stage 2 output switches in the shared well N2
xpa2 VBOOT B2 A2 N2 sg13_hv_pmos w=72u l=0.5u ng=12
xpb2 VBOOT A2 B2 N2 sg13_hv_pmos w=72u l=0.5u ng=12

* stage 2 well selectors
xsa2 N2 B2 A2 N2 sg13_hv_pmos w=2u l=0.5u
xsb2 N2 A2 B2 N2 sg13_hv_pmos w=2u l=0.5u

* stage 2 well rest
xtie2 N2 VBOOT PARK N2 sg13_hv_pmos w=1u l=1u
xwn2 N2 VSS cparasitic c=50f

* plate rest
* While the pump is disabled these pull the plates 0.3 to 0.5 V below the wells, so that the first edges after EN
* start with the wells ahead of the plates. 60 um long, so that the ties still hold the wells near VDD at tt.
xrest_a1 A1 PARK VSS VSS sg13_hv_nmos w=0.3u l=60u
xrest_b1 B1 PARK VSS VSS sg13_hv_nmos w=0.3u l=60u
xrest_a2 A2 PARK VSS VSS sg13_hv_nmos w=0.3u l=60u
xrest_b2 B2 PARK VSS VSS sg13_hv_nmos w=0.3u l=60u

* wiring, from Magic's extraction of the drawn core
* The whole-circuit benches simulate this schematic, because the sign-off extraction cannot read the isolation box.
xwa1 A1 VSS cparasitic c=47f
xwb1 B1 VSS cparasitic c=47f
xwa2 A2 VSS cparasitic c=47f
xwb2 B2 VSS cparasitic c=47f
xwp P VSS cparasitic c=52f
xwpb PB VSS cparasitic c=52f
.ends pump_slice

.subckt pump_core VDD VSS VBOOT EN P0 PB0 P1 PB1 P2 PB2 P3 PB3 P4 PB4

* park signal, high while disabled
* The ten ties pour well charge into PARK until VBOOT overtakes the wells, so its pull-down must hold it at ground.
xpark_up PARK EN VDD VDD sg13_hv_pmos w=2u l=0.5u
* 40 um: with 4 um PARK fell through the ties' threshold over some 10 ns, and whole-circuit runs stopped there on
* "timestep too small" in four of six runs with no load; with ten times the pull-down all four passed.
xpark_down PARK EN VSS VSS sg13_hv_nmos w=40u l=0.6u ng=8

* slices, one for each ring tap
xs0 VDD VSS PARK V1 VBOOT P0 PB0 pump_slice
xs1 VDD VSS PARK V1 VBOOT P1 PB1 pump_slice
xs2 VDD VSS PARK V1 VBOOT P2 PB2 pump_slice
xs3 VDD VSS PARK V1 VBOOT P3 PB3 pump_slice
xs4 VDD VSS PARK V1 VBOOT P4 PB4 pump_slice

* reservoir, six units under the MIM.g area limit
* 50 pF halves the overshoot of a burst against the 100 pF load alone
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

* wiring of the common rails, from Magic's extraction
xwv1 V1 VSS cparasitic c=230f
xwvboot VBOOT VSS cparasitic c=337f
xwpark PARK VSS cparasitic c=302f
.ends pump_core
