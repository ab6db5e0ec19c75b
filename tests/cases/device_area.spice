* two MOS and one MIM for the area script
.subckt sample A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XM2 A B VSS VSS sg13_lv_pmos w=1u l=0.13u ng=1 m=2
XC1 A VSS cap_cmim w=1.6e-6 l=1.6e-6 m=1
.ends
