.subckt stack D G S VSS
X0 S G VSS VSS sg13_lv_nmos ad=1p pd=10u as=2p ps=20u w=ten l=0.13u
.ends stack
