.subckt garbled A VSS
XC1 A VSS cap_cmim w=10um l=20u
.ends garbled
