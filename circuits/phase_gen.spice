.subckt phase_gen VDD VSS IN RUN ENS P PB
* The kit's MOS subcircuits compute junction areas and perimeters from w and ng, so as and ad are left at 0.

* input restorer
xrestore_up in_bar IN VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1 $ copy of the ring's stage input, so every tap sees two equal loads
xrestore_down in_bar IN VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 $ long, to limit the crowbar while the slow tap passes mid-supply
xsharpen_up sharp in_bar VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as in the ring, a sharp edge from a light load
xsharpen_down sharp in_bar VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ pairs with the pmos above
xinvert_up sharp_bar sharp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum, drives two gates
xinvert_down sharp_bar sharp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum

* stop while RUN or ENS is low
xstop_up_run stop RUN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum logic
xstop_up_select stop ENS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum logic
xstop_down_run stop RUN stop_stack VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ doubled for the two-high stack
xstop_down_select stop_stack ENS VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ doubled for the two-high stack
xgo_up go stop VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum
xgo_down go stop VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum

* resume flag
* flag_bar = not (flag or (go and sharp equals held)); flag = not (stop or flag_bar). The flag clears
* while stopped and sets only once the restored input matches the held phase.
xhold_down flag_bar flag VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum, holds the flag once set
xmatch_go flag_bar go match_top VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ doubled for the three-high stack
xmatch_high_in match_top sharp match_high VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as above
xmatch_high_held match_high held VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as above
xmatch_low_in match_top sharp_bar match_low VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as above
xmatch_low_held match_low held_bar VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ as above
xhold_up flag_up flag VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ doubled for the series stack
xdiffer_go flag_bar go flag_up VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as above
xdiffer_high_in differ sharp flag_up VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as above
xdiffer_high_held differ held flag_up VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as above
xdiffer_low_in flag_bar sharp_bar differ VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as above
xdiffer_low_held flag_bar held_bar differ VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as above
xflag_up_stop flag_stack stop VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ doubled for the series stack
xflag_up_bar flag flag_bar flag_stack VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ as above
xflag_down_stop flag stop VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ the fast path that freezes the latch
xflag_down_bar flag flag_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xgate_up gate_bar flag VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum
xgate_down gate_bar flag VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum

* data latch
xpass_down sharp flag held VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ transmission gate, overpowers nothing since the keeper is off
xpass_up sharp gate_bar held VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ pairs with the nmos above
xheld_up held_bar held VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ doubled, as it carries the PB chain, keeper and match gates
xheld_down held_bar held VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ doubled as above
xkeep_up_data keep_up held_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ keeper, on only while the flag is clear
xkeep_up_clock held flag keep_up VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as above
xkeep_down_clock held gate_bar keep_down VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as above
xkeep_down_data keep_down held_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as above

* P driver
* The final PMOS and NMOS gates are driven apart: each predriver turns its device off fast and on slowly,
* so the output stage breaks before it makes and never crowbars.
xp_first_up p_first held VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum load on the latch
xp_first_down p_first held VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
xp_second_up p_second p_first VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ taper of four
xp_second_down p_second p_first VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ taper of four
xp_pull_up_off p_pull_up_gate p_second VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ turns the final pmos off fast
xp_pull_up_on p_pull_up_gate p_second VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 $ weak, turns it on late and sets the rising edge
xp_pull_down_on p_pull_down_gate p_second VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 $ weak, turns the final nmos on late and sets the falling edge
xp_pull_down_off p_pull_down_gate p_second VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ turns the final nmos off fast
xp_final_up P p_pull_up_gate VDD VDD sg13_lv_pmos w=44u l=0.13u ng=22 $ about 1 ns rising into 4.5 pF at ss_cold
xp_final_down P p_pull_down_gate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 $ about 1 ns falling into 4.5 pF at ss_cold

* PB driver, a copy of the P driver fed from held_bar
xpb_first_up pb_first held_bar VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xpb_first_down pb_first held_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpb_second_up pb_second pb_first VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
xpb_second_down pb_second pb_first VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
xpb_pull_up_off pb_pull_up_gate pb_second VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xpb_pull_up_on pb_pull_up_gate pb_second VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
xpb_pull_down_on pb_pull_down_gate pb_second VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
xpb_pull_down_off pb_pull_down_gate pb_second VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xpb_final_up PB pb_pull_up_gate VDD VDD sg13_lv_pmos w=44u l=0.13u ng=22
xpb_final_down PB pb_pull_down_gate VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10
.ends phase_gen
