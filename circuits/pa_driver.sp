.subckt pa_driver IN OUT VDRV VSS EN

* input stage, about 15 fF on the 50 ohm source; a nand with EN, so a low EN holds n1 high and
* OUT low whatever IN does
XN1 n1 IN gated VSS sg13_lv_nmos w=2.1u l=0.13u ng=1
XP1 n1 IN pullup VDRV sg13_lv_pmos w=6u l=0.13u ng=2
XNE gated EN VSS VSS sg13_lv_nmos w=42u l=0.13u ng=20 ; twenty times xn1
XPE n1 EN VDRV VDRV sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds n1 while IN is high, least load on n1

* even a wide xne slows the fall of n1, which cut the switch-gate duty from 57.1 to 55.9 %
* at ss_hot (h3 -31.4 to -29.8 dBc), so an always-on series pmos slows the rise to match
XPS pullup VSS VDRV VDRV sg13_lv_pmos w=120u l=0.13u ng=40 ; duty within 0.1 % of the ungated stage at tt, ss_hot, ff_cold

* taper of 2.2 and pmos at 2.8x for equal edges; a steeper taper leaves the
* inner edges too slow for 2.6 GHz at ss_hot, and the duty error then grows stage by stage
XN2 n2 n1 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=1
XP2 n2 n1 VDRV VDRV sg13_lv_pmos w=13.2u l=0.13u ng=3
XN3 n3 n2 VSS VSS sg13_lv_nmos w=10.2u l=0.13u ng=3
XP3 n3 n2 VDRV VDRV sg13_lv_pmos w=28.8u l=0.13u ng=6
XN4 n4 n3 VSS VSS sg13_lv_nmos w=22.8u l=0.13u ng=6
XP4 n4 n3 VDRV VDRV sg13_lv_pmos w=63u l=0.13u ng=12

* a strong nmos and weak pmos in stage 5 hold the switch gate high for about 56 % of the
* period, which gains output power over an even duty because the drain never returns to zero
XN5 n5 n4 VSS VSS sg13_lv_nmos w=70.2u l=0.13u ng=17
XP5 n5 n4 VDRV VDRV sg13_lv_pmos w=125.5u l=0.13u ng=28

* stages 5 and 6 at half their width for the 600 um switch: 61 and 63 ps edges at tt
* and 92 and 95 ps at ss_hot, and the driver rail draws 19.4 mw at tt against 28.7 mw
XN6 OUT n5 VSS VSS sg13_lv_nmos w=175.7u l=0.13u ng=40
XP6 OUT n5 VDRV VDRV sg13_lv_pmos w=527.0u l=0.13u ng=110

* wire loads on the wide nets
XCW5 n5 VSS cparasitic c=10f
XCW6 OUT VSS cparasitic c=45f

* rail decoupling, 16 units of 9.6 pf (154 pf) behind the package feed of 1 nh and 0.5 ohm;
* 38 pf let the rail ring against the feed and left the envelope ratio at ss_hot on its limit
XCD1 VDRV VSS cap_cmim w=80u l=80u
XCD2 VDRV VSS cap_cmim w=80u l=80u
XCD3 VDRV VSS cap_cmim w=80u l=80u
XCD4 VDRV VSS cap_cmim w=80u l=80u
XCD5 VDRV VSS cap_cmim w=80u l=80u
XCD6 VDRV VSS cap_cmim w=80u l=80u
XCD7 VDRV VSS cap_cmim w=80u l=80u
XCD8 VDRV VSS cap_cmim w=80u l=80u
XCD9 VDRV VSS cap_cmim w=80u l=80u
XCD10 VDRV VSS cap_cmim w=80u l=80u
XCD11 VDRV VSS cap_cmim w=80u l=80u
XCD12 VDRV VSS cap_cmim w=80u l=80u
XCD13 VDRV VSS cap_cmim w=80u l=80u
XCD14 VDRV VSS cap_cmim w=80u l=80u
XCD15 VDRV VSS cap_cmim w=80u l=80u
XCD16 VDRV VSS cap_cmim w=80u l=80u
.ends pa_driver
