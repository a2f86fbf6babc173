* Merge test schematic

.subckt merge_half IN OUT VSS
XMb OUT ga VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XCa IN ga cap_cmim w=5e-6 l=5e-6 m=1
.ends merge_half

.subckt merge_top A B Y VSS
XM1 Y A B VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM2 Y A B VSS sg13_lv_nmos w=4u l=0.5u ng=2
XC1 A VSS cap_cmim w=5e-6 l=5e-6 m=1
Xh A Y VSS merge_half
.ends merge_top
