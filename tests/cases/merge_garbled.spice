* merge_top, a damaged extraction
.subckt merge_top A B Y VSS
X0 Y A B VSS sg13_lv_nmos ad=0.3p pd=2.1u as=0.7p ps=4.5u w=2x l=0.13u pre_layout=0
.ends merge_top
