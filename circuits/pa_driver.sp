.subckt pa_driver IN OUT VDRV VSS

* input stage, about 15 fF on the 50 ohm source
XN1 n1 IN VSS VSS sg13_lv_nmos w=2.1u l=0.13u ng=1
XP1 n1 IN VDRV VDRV sg13_lv_pmos w=6u l=0.13u ng=2

* taper of 2.2 and pmos at 2.8x for equal edges; a steeper taper leaves the
* inner edges too slow for 2.6 GHz at ss_hot, and the duty error then grows stage by stage
XN2 n2 n1 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=1
XP2 n2 n1 VDRV VDRV sg13_lv_pmos w=13.2u l=0.13u ng=3
XN3 n3 n2 VSS VSS sg13_lv_nmos w=10.2u l=0.13u ng=3
XP3 n3 n2 VDRV VDRV sg13_lv_pmos w=28.8u l=0.13u ng=6
XN4 n4 n3 VSS VSS sg13_lv_nmos w=22.8u l=0.13u ng=6
XP4 n4 n3 VDRV VDRV sg13_lv_pmos w=63u l=0.13u ng=12

* pmos at 3.3x trims the duty at OUT, which the switch gate load stretches by 3 to 5%
XN5 n5 n4 VSS VSS sg13_lv_nmos w=50.4u l=0.13u ng=12
XP5 n5 n4 VDRV VDRV sg13_lv_pmos w=165u l=0.13u ng=36

* fan-out 1.4 into the 600 um switch for 45 ps edges; scale 17.5u/52.5u per 100 um of switch
XN6 OUT n5 VSS VSS sg13_lv_nmos w=105u l=0.13u ng=24
XP6 OUT n5 VDRV VDRV sg13_lv_pmos w=315u l=0.13u ng=66

* wire loads on the wide nets
XCW5 n5 VSS cparasitic c=10f
XCW6 OUT VSS cparasitic c=45f

* rail decoupling, 38 pF for about 2% ripple behind a 1 ohm, 0.5 nH feed
XCD1 VDRV VSS cap_cmim w=80u l=80u
XCD2 VDRV VSS cap_cmim w=80u l=80u
XCD3 VDRV VSS cap_cmim w=80u l=80u
XCD4 VDRV VSS cap_cmim w=80u l=80u

.ends pa_driver
