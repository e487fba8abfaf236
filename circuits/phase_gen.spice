.subckt phase_gen VDD VSS IN RUN ENS P PB
* The kit's MOS subcircuits compute junction areas and perimeters from w and ng, so as and ad are left at 0.

* input restorer
xrestore_up in_bar IN VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1 $ copy of the ring's stage input, so every tap sees two equal loads
xrestore_down in_bar IN VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 $ long, to limit the crowbar while the slow tap passes mid-supply
xsharpen_up sharp in_bar VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as in the ring, so in_bar carries the ring's load and nothing else
xsharpen_down sharp in_bar VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ pairs with the pmos above

* resume flag
* gate_bar is the latch clock, high while the latch holds. RUN or ENS low pulls it high. Once both are high it stays
* high until sharp equals held: the match node then discharges it through whichever of sharp and held_bar is low,
* and the write clock, turned on by gate, holds it low from then on.
xclear_run gate_bar RUN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ the first and only stage between RUN and the latch clock
xclear_select gate_bar ENS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum logic
xwait gate_bar gate VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, holds the clock high while the slice waits for its match
xgo_run gate_bar RUN go_stack VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 $ long, so the clock empties into a latch node slowly
xgo_select go_stack ENS match VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 $ as above
xmatch_low match held_bar sharp VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 $ weak, loads sharp little while the slice runs
xgate_up gate gate_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum
xgate_down gate gate_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum

* data latch
* A clocked inverter writes held_bar from sharp; its nmos data device also detects sharp and held both high.
* The keeper pull-down is clocked so that it can be strong: a latch caught mid-edge by RUN then regenerates
* with a time constant of about 0.37 ns at ss_cold.
xwrite_clock_up write_up gate_bar VDD VDD sg13_lv_pmos w=3.2u l=0.13u ng=2 $ two in series drive like a 1.6u/0.8u inverter
xwrite_data_up held_bar sharp write_up VDD sg13_lv_pmos w=3.2u l=0.13u ng=2 $ as above
xwrite_data_down held_bar sharp match VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 $ as above
xwrite_clock_down match gate VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 $ as above
xheld_up held held_bar VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ drives the P predrivers and pb_drive, a taper of about four
xheld_down held held_bar VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ as above
xkeep_up held_bar held VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ unclocked and weak, so the write overpowers it
xkeep_down held_bar held keep_stack VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ clocked, so strong without fighting the write
xkeep_clock keep_stack gate_bar VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ as above

* P driver
* The final PMOS and NMOS gates are driven apart: each predriver turns its device off fast and on slowly,
* so the output stage breaks before it makes and never crowbars.
xp_pull_up_off p_pull_up_gate held VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ turns the final pmos off fast
xp_pull_up_on p_pull_up_gate held VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ weak, sets the rising edge; 0.8u centres the packet spacing
xp_pull_down_on p_pull_down_gate held VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 $ weak, turns the final nmos on late and sets the falling edge
xp_pull_down_off p_pull_down_gate held VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ turns the final nmos off fast
xp_final_up P p_pull_up_gate VDD VDD sg13_lv_pmos w=44u l=0.13u ng=22 $ 1.25 ns rising into 6 pF at ss_cold (phase bench)
xp_final_down P p_pull_down_gate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 $ 1.25 ns falling into 6 pF at ss_cold (phase bench)

* PB driver
* PB is driven from held through one more inverter rather than from held_bar, so that when RUN catches an edge
* and the latch resolves slowly, P and PB both wait for it and still cross near mid-supply.
xpb_drive_up pb_drive held VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ as the held inverter
xpb_drive_down pb_drive held VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ as the held inverter
xpb_pull_up_off pb_pull_up_gate pb_drive VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ as in the P driver
xpb_pull_up_on pb_pull_up_gate pb_drive VSS VSS sg13_lv_nmos w=0.95u l=0.13u ng=1 $ wider than P's, to make up the inverter's delay
xpb_pull_down_on pb_pull_down_gate pb_drive VDD VDD sg13_lv_pmos w=1.15u l=0.13u ng=1 $ as above
xpb_pull_down_off pb_pull_down_gate pb_drive VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ as in the P driver
xpb_final_up PB pb_pull_up_gate VDD VDD sg13_lv_pmos w=44u l=0.13u ng=22 $ as in the P driver
xpb_final_down PB pb_pull_down_gate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 $ as in the P driver
.ends phase_gen
