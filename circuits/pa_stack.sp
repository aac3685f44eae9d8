.subckt pa_stack D G S VCO VSS

* switch and cascode
XM1 S G VSS VSS sg13_lv_nmos w=600u l=0.13u ng=60 ; 1 ohm on, wider gains power but spreads the low-envelope phase
XM2 drain2 VCO source2 VSS sg13_hv_nmos w=1300u l=0.45u ng=130 ; stack 7 ohm at vco 1.2 v ss_cold, wider adds gate-channel charge at the drain

* cascode gate bypass
XC1 VCO VSS cap_cmim w=28.8u l=28.8u ; four 1.25 pf units make 5 pf
XC2 VCO VSS cap_cmim w=28.8u l=28.8u
XC3 VCO VSS cap_cmim w=28.8u l=28.8u
XC4 VCO VSS cap_cmim w=28.8u l=28.8u

* drain and source straps
RD D drain2 0.2 tc1=3.53e-3
XCD D VSS cparasitic c=40f
RS S source2 0.15 tc1=3.53e-3
XCS S VSS cparasitic c=30f
XCG VCO VSS cparasitic c=15f
.ends pa_stack
