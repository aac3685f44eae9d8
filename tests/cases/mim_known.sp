.subckt known A B VSS
* 10 by 20 um and 0.5 by 4 um, then 30 by 30 um written in metres
XC1 A VSS cap_cmim w=10u l=20u ; 200 um2
XC2 B VSS cap_cmim l=4u w=0.5u
XC3 A B cap_cmim w=3e-5 l=30e-6
* XC4 A VSS cap_cmim w=99u l=99u
XR1 A B VSS rppd w=3u l=57u
.ends known
