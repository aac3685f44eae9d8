.subckt no_length A VSS
XC1 A VSS cap_cmim w=10u
.ends no_length
