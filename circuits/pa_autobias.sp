.subckt pa_autobias VENV VC VCO FB VDDH VSS

* constant-gm bias
XMB1 pgate pgate VDDH VDDH sg13_hv_pmos w=45u l=0.45u ng=5 ; gm reference, half an input device at its density
XMB2 ngate pgate rsource rsource sg13_hv_pmos w=180u l=0.45u ng=20 ; four times the reference
XRB VDDH rsource VSS rppd w=3u l=46u ; 4 kohm sets the reference gm
XMB3 pgate ngate VSS VSS sg13_hv_nmos w=10u l=2u ; 25 ua mirror, long for output resistance
XMB4 ngate ngate VSS VSS sg13_hv_nmos w=10u l=2u ; 25 ua mirror diode
XMB5 pbias ngate VSS VSS sg13_hv_nmos w=10u l=2u ; 25 ua into the source bias diode
XMB6 pbias pbias VDDH VDDH sg13_hv_pmos w=8u l=1u ; source bias diode, 0.45 v overdrive

* start-up
XMS1 pgate kick VSS VSS sg13_hv_nmos w=2u l=1u ; pulls the reference gate down while the bias is off
XMS2 kick VSS VDDH VDDH sg13_hv_pmos w=1u l=20u ; 3 to 4 ua pull-up, always on
XMS3 kick ngate VSS VSS sg13_hv_nmos w=4u l=2u ; mirrors the bias, holds kick near 50 mv once running

* input stage
XMT tail pbias VDDH VDDH sg13_hv_pmos w=32u l=1u ng=4 ; 100 ua tail, four bias diodes
XM1 mirror inn tail tail sg13_hv_pmos w=90u l=0.45u ng=10 ; 40 um2 for offset, gm 0.6 ms at 50 ua
XM2 first inp tail tail sg13_hv_pmos w=90u l=0.45u ng=10 ; matches xm1
XM3 mirror mirror VSS VSS sg13_hv_nmos w=20u l=2u ng=2 ; 40 um2 for offset, vgs near that of xm6
XM4 first mirror VSS VSS sg13_hv_nmos w=20u l=2u ng=2 ; matches xm3

* output stage
XM6 VCO first VSS VSS sg13_hv_nmos w=90u l=0.45u ng=10 ; 1.2 ma, gm 6.6 ms at ss_hot puts the output pole past the crossover
XM7 VCO pbias VDDH VDDH sg13_hv_pmos w=384u l=1u ng=48 ; 1.2 ma load, 48 bias diodes

* miller compensation
XRZ first zero VSS rppd w=3u l=14u ; 1.2 kohm nulling, zero near the output pole
XCC zero VCO cap_cmim w=29u l=29u ; 1.26 pf for 75 mhz gbw, bottom plate on the output

* summer, six equal units
XR1 VENV inp VSS rppd w=3u l=57u ; 5 kohm unit, 172 um2 keeps the ratio error near 3 mv
XR2 VC vcmid VSS rppd w=3u l=57u ; unit
XR3 vcmid inp VSS rppd w=3u l=57u ; unit
XR4 FB inn VSS rppd w=3u l=57u ; unit
XR5 inn fbmid VSS rppd w=3u l=57u ; unit
XR6 fbmid VSS VSS rppd w=3u l=57u ; unit
.ends pa_autobias
