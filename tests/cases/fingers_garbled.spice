.subckt stack D G S VSS
X0 S G VSS VSS sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=10u l=0.13u
V1 D 0 1
.ends stack
