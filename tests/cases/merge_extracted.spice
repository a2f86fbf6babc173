* merge_top, extracted by Magic
.subckt merge_top A B Y VSS
X0 Y A B VSS sg13_lv_nmos ad=0.3p pd=2.1u as=0.7p ps=4.5u w=2u l=0.13u pre_layout=0
X1 B A Y VSS sg13_lv_nmos ad=0.5p pd=3.3u as=0.2p ps=1.9u w=2u
+ l=0.13u pre_layout=0
X2 Y A B VSS sg13_lv_nmos ad=0.3p pd=2.1u as=0.3p ps=2.1u w=4u l=0.5u pre_layout=0
X3 A VSS cap_cmim w=5e-6 l=5e-6
X4 Y Xh_ga VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X5 Y Xh_ga VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X6 VSS Xh_ga Y VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u pre_layout=0
X7 A Xh_ga cap_cmim w=5e-6 l=5e-6
Cw0 A VSS 1.5e-15
Cw1 Y Xh_ga 2e-16
.ends merge_top
