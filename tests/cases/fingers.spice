* three fingers of one switch, one of them turned round, and a cascode split over two lines
.subckt stack D G S VCO VSS
X0 S G VSS VSS sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=0.13u pre_layout=0
X1 VSS G S VSS sg13_lv_nmos ad=4p pd=40u as=8p ps=80u w=10u l=0.13u pre_layout=0
X2 S G VSS VSS sg13_lv_nmos ad=16p pd=160u as=32p ps=320u w=10u l=0.13u pre_layout=0
X3 S VCO D VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u
+ w=5u l=0.45u pre_layout=0
X4 D VCO S VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=0.45u pre_layout=0
X5 S VSS cap_cmim l=28.4u w=28.4u
Cw0 D S 1.385e-13
.ends stack
