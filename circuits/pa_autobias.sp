.subckt pa_autobias VENV VC VCO FB VDDH VSS VDRV EN

* enable level shift, sleep high and enable low while EN is low
XLN enb EN VSS VSS sg13_lv_nmos w=1u l=0.13u ; driver-rail inverter
XLP enb EN VDRV VDRV sg13_lv_pmos w=2u l=0.13u ; twice the nmos for equal edges
XSN1 sleep EN VSS VSS sg13_hv_nmos w=6u l=0.45u ; 2.6 times the latch pmos at 1.08 v of gate, ss_hot
XSN2 enable enb VSS VSS sg13_hv_nmos w=6u l=0.45u ; matches xsn1
XSP1 sleep enable VDDH VDDH sg13_hv_pmos w=1u l=1u ; weak latch, 47 to 96 ua at full gate
XSP2 enable sleep VDDH VDDH sg13_hv_pmos w=1u l=1u ; matches xsp1

* a driver rail that is absent drives neither latch nmos, so a weak pull-down on enable
* sets the latch to power-down while VDDH alone is up
XSD enable VDDH VSS VSS sg13_hv_nmos w=0.5u l=40u ; 4 ua at tt, far below xsp2

* constant-gm bias
XMB1 pgate pgate VDDH VDDH sg13_hv_pmos w=45u l=0.45u ng=5 ; gm reference, half an input device at its density
XMB2 ngate pgate rsource rsource sg13_hv_pmos w=180u l=0.45u ng=20 ; four times the reference
XRB VDDH rsource VSS rppd w=3u l=46u ; 4 kohm sets the reference gm
XMB3 pgate ngate VSS VSS sg13_hv_nmos w=10u l=2u ; 25 ua mirror, long for output resistance
XMB4 ngate ngate VSS VSS sg13_hv_nmos w=10u l=2u ; 25 ua mirror diode
XMB5 pbias ngate VSS VSS sg13_hv_nmos w=10u l=2u ; 25 ua into the source bias diode
XMB6 pbias pbias VDDH VDDH sg13_hv_pmos w=8u l=1u ; source bias diode, 0.45 v overdrive

* bias off in power-down
XPG pgate enable VDDH VDDH sg13_hv_pmos w=2u l=0.45u ; holds the reference pair off
XPB pbias enable VDDH VDDH sg13_hv_pmos w=2u l=0.45u ; holds the tail and output load off
XNG ngate sleep VSS VSS sg13_hv_nmos w=2u l=0.45u ; holds the mirrors off

* start-up
XMS1 pgate kick VSS VSS sg13_hv_nmos w=2u l=1u ; pulls the reference gate down while the bias is off
XMS2 kick sleep VDDH VDDH sg13_hv_pmos w=1u l=20u ; 3 to 4 ua pull-up, cut in power-down
XMS4 kick sleep VSS VSS sg13_hv_nmos w=1u l=0.45u ; holds kick low in power-down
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

* the cascode gate is parked at vss in power-down, so it rises from below at wake-up
XMP VCO sleep VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 ; vco below 0.1 v 9.4 ns after EN falls at tt

* miller compensation
XRZ first zero VSS rppd w=3u l=14u ; 1.2 kohm nulling, zero near the output pole
XCC zero VCO cap_cmim w=29u l=29u ; 1.26 pf for 75 mhz gbw, bottom plate on the output

* summer, six equal units
XR1 VENV inp VSS rppd w=3u l=57u ; 5 kohm unit, 172 um2 keeps the ratio error near 3 mv
XR2 vcleg vcmid VSS rppd w=3u l=57u ; unit
XR3 vcmid inp VSS rppd w=3u l=57u ; unit
XR4 FB inn VSS rppd w=3u l=57u ; unit
XR5 inn fbmid VSS rppd w=3u l=57u ; unit
XR6 fbmid fbfoot VSS rppd w=3u l=57u ; unit

* leg switches, open in power-down
XSC VC enable vcleg VSS sg13_hv_nmos w=100u l=0.45u ng=10 ; 54 ohm at ss_hot costs vco 2 mv at vdd = 0.3 v
XSF fbfoot enable VSS VSS sg13_hv_nmos w=60u l=0.45u ng=6 ; 32 ohm at ss_hot costs vco 2 mv at vdd = 1.1 v
.ends pa_autobias
