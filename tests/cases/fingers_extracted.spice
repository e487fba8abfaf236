* pair, extracted by Magic
.subckt pair VDD VSS A B OUT
X0 OUT A VDD VDD sg13_hv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
X1 A OUT VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.6u pre_layout=0
X2 VDD A OUT VDD sg13_hv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X3 OUT A VDD VDD sg13_hv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X4 OUT B VDD VDD sg13_hv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.5u pre_layout=0
X5 OUT VSS cap_cmim l=10u w=10u
C0 OUT VSS 12.5f
C1 A VSS 3f
.ends pair
