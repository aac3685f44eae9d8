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

* rail decoupling off mim, 16 hv nmos units of 216 fingers of 10 by 0.5 um, 17,280 um2 of gate and
* 73 pf at the carrier (decap bench, ss_hot). the card's 35 ohm of gate resistance per unit puts
* 2.1 ohm in series with the bank where the drawn array has about 0.06 ohm by estimate, so the ripple
* that the benches print is overstated (71 mv at ss_hot against 26 mv with 78 pf of cap_cmim).
* 128 units would bring it to 28 mv for 3.4 times the cpu of every whole-pa run, and the envelope
* ratio moved by 0.002 across these banks (sweep bench, ss_hot)
XCD1 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD2 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD3 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD4 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD5 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD6 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD7 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD8 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD9 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD10 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD11 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD12 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD13 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD14 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD15 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
XCD16 VSS VDRV VSS VSS sg13_hv_nmos w=2160u l=0.5u ng=216
.ends pa_driver
