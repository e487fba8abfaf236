.subckt ring_osc VDD VSS RUN NBIAS T0 T1 T2 T3 T4
* The kit's MOS subcircuits compute junction areas and perimeters from w and ng, so as and ad are left at 0.

* bias mirrors
* The reference copy is twice as long as the 1 uA diode behind NBIAS. In weak inversion the longer device
* gains current when cold or slow and loses it when hot or fast, which offsets the slower gates at ss_cold.
xreference pull_up_bias NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ the diode's width at twice its length, about 1 uA at tt
xup_diode pull_up_bias pull_up_bias VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 $ unit of the pull-up mirror
xdown_feed pull_down_bias pull_up_bias VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 $ copies the unit current downwards
xdown_diode pull_down_bias pull_down_bias VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 $ unit of the pull-down mirror

* stage 0, NAND of RUN and T4
* Each stage squares its input before the starved inverter, so that its pull-up and pull-down never
* conduct together and the tap ramps at the bias current alone.
xrestore_up0 restore0 T4 VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1 $ long for low crowbar, threshold near mid-supply; phase_gen copies it
xrestore_down0 restore0 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 $ pairs with the pmos above
xsharpen_up0 drive0 restore0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ short, to hand the starved stage a sharp edge
xsharpen_down0 drive0 restore0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ pairs with the pmos above
xstarve_up0 supply_up0 pull_up_bias VDD VDD sg13_lv_pmos w=5u l=1u ng=2 $ 8.3 units, about 8 uA, sets 150 MHz at tt
xswitch_up0 T0 drive0 supply_up0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small, the starving device sets the current
xenable_up0 T0 RUN supply_up0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ equal to the switch so both NAND inputs match
xswitch_down0 T0 drive0 stack0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, the starving device sets the current
xenable_down0 stack0 RUN supply_down0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ equal to the switch
xstarve_down0 supply_down0 pull_down_bias VSS VSS sg13_lv_nmos w=2.5u l=1u ng=2 $ 8.3 units, matches the pull-up current

* stage 1, inverter
* Stages 1 to 4 repeat stage 0 with the RUN devices tied on, so every tap sees the same junctions.
xrestore_up1 restore1 T0 VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1
xrestore_down1 restore1 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
xsharpen_up1 drive1 restore1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xsharpen_down1 drive1 restore1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xstarve_up1 supply_up1 pull_up_bias VDD VDD sg13_lv_pmos w=5u l=1u ng=2
xswitch_up1 T1 drive1 supply_up1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xenable_up1 T1 VDD supply_up1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xswitch_down1 T1 drive1 stack1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xenable_down1 stack1 VDD supply_down1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xstarve_down1 supply_down1 pull_down_bias VSS VSS sg13_lv_nmos w=2.5u l=1u ng=2

* stage 2, inverter
xrestore_up2 restore2 T1 VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1
xrestore_down2 restore2 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
xsharpen_up2 drive2 restore2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xsharpen_down2 drive2 restore2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xstarve_up2 supply_up2 pull_up_bias VDD VDD sg13_lv_pmos w=5u l=1u ng=2
xswitch_up2 T2 drive2 supply_up2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xenable_up2 T2 VDD supply_up2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xswitch_down2 T2 drive2 stack2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xenable_down2 stack2 VDD supply_down2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xstarve_down2 supply_down2 pull_down_bias VSS VSS sg13_lv_nmos w=2.5u l=1u ng=2

* stage 3, inverter
xrestore_up3 restore3 T2 VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1
xrestore_down3 restore3 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
xsharpen_up3 drive3 restore3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xsharpen_down3 drive3 restore3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xstarve_up3 supply_up3 pull_up_bias VDD VDD sg13_lv_pmos w=5u l=1u ng=2
xswitch_up3 T3 drive3 supply_up3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xenable_up3 T3 VDD supply_up3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xswitch_down3 T3 drive3 stack3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xenable_down3 stack3 VDD supply_down3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xstarve_down3 supply_down3 pull_down_bias VSS VSS sg13_lv_nmos w=2.5u l=1u ng=2

* stage 4, inverter
xrestore_up4 restore4 T3 VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1
xrestore_down4 restore4 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
xsharpen_up4 drive4 restore4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xsharpen_down4 drive4 restore4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xstarve_up4 supply_up4 pull_up_bias VDD VDD sg13_lv_pmos w=5u l=1u ng=2
xswitch_up4 T4 drive4 supply_up4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xenable_up4 T4 VDD supply_up4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xswitch_down4 T4 drive4 stack4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xenable_down4 stack4 VDD supply_down4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xstarve_down4 supply_down4 pull_down_bias VSS VSS sg13_lv_nmos w=2.5u l=1u ng=2
.ends ring_osc
