.subckt pa_stack D G S VCO VSS

* switch and cascode
* 5 um fingers, so each metal2 stub carries about 0.39 ma at 44.1 ma, the most that venv drew into
* a 3:1 vswr (vswr bench, ff_cold, on the core with the mim decoupling; 42.2 ma now)
XM1 S G VSS VSS sg13_lv_nmos w=600u l=0.13u ng=120 ; gains 1.5 points of drain efficiency over 950 um at tt for 0.2 db of output
* the cascode as 16 instances, so the kit's 35 ohm per instance falls to about 3 ohm at the
* gate (gate bench, tt), near the drawn gate that is contacted on every finger (83 fingers in all)
XM2_1 D VCO S VSS sg13_hv_nmos w=60u l=0.45u ng=6 ; its gate-channel charge is most of the s-node charge, so it stays narrow and relies on xcc for overdrive
XM2_2 D VCO S VSS sg13_hv_nmos w=60u l=0.45u ng=6
XM2_3 D VCO S VSS sg13_hv_nmos w=60u l=0.45u ng=6
XM2_4 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2_5 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2_6 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2_7 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2_8 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2_9 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2_10 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2_11 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2_12 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2_13 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2_14 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2_15 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5
XM2_16 D VCO S VSS sg13_hv_nmos w=50u l=0.45u ng=5

* cascode gate bypass
XC1 VCO VSS cap_cmim w=28.8u l=28.8u ; four 1.25 pf units make 5 pf
XC2 VCO VSS cap_cmim w=28.8u l=28.8u
XC3 VCO VSS cap_cmim w=28.8u l=28.8u
XC4 VCO VSS cap_cmim w=28.8u l=28.8u

* the switch gate is coupled onto the cascode gate, so the cascode gains overdrive while the switch
* conducts and s settles lower while it is off. The loop still sets the RF average of VCO.
XCC G VCO cap_cmim w=33.8u l=33.8u ; 1.72 pf, vco sits 20 to 65 mv above its mean while the switch is on (tt)

* source node shunt
XCS2 S VSS cap_cmim w=20u l=20u ; 0.60 pf, since 1.21 pf cost efficiency at turn-on and none raised the output at vdd = 0 to -24.5 db at ff_cold

.ends pa_stack
