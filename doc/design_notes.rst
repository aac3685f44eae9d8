Design notes
============

Each entry is a failure met while the circuits and benches were built, with its cause and the fix.
Figures are from the schematic unless an entry says otherwise. The last sections hold the design
prints, the strap table and the reference runs that no row judges.

Driver
------

Switch on while the drive idles
   A chain of five inverters turns a low RFIN into a high switch gate. With the cascode gate near
   1.8 V the stack then conducts, and the feed coil passes about 88 mA from VENV with no output.
   The chain has six inverting stages (now a NAND of RFIN and EN and five inverters), and RFIN idles low. The startup bench reads the VENV current with
   the drive held low (startup_a_venv_ma and its neighbours).

Duty cycle of 54 to 58 % at tt
   With a taper of 2.7 the rise and fall mismatch of each stage added up along the chain. The
   taper was reduced to 2.2, the PMOS devices were balanced at 2.8 times the NMOS width, and the
   remaining correction was placed in stage 5 alone.

Pulses lost at ss_hot
   Skewing alternate stages to correct the duty gave inner edges of 80 to 113 ps at ss_hot against
   a 192 ps half period, so each stage widened the duty error until pulses were dropped. The
   taper of 2.2 keeps the inner edges at 61 to 81 ps with full swing.

Driver-rail power above its budget
   With the first 400 um switch the driver drew 7.3 mW at tt and 9.2 mW at ff_cold, against a
   plan budget of 4 and 5 mW. The budget counted the switch gate (2.3 mW at tt) but not the last
   stage's own input and drain capacitance. Shrinking the chain to half its size gives 4.9 mW but
   94 ps edges at ss_hot, which costs output power, so the chain keeps its fan-out. Scaled for the
   600 um switch it draws 11.2 mW at tt (sweep bench). No row of the specification bounds this
   power, because drain efficiency is taken on VENV alone.

Driver-rail decoupling on MIM
   The 154 pF bank of 16 cap_cmim squares of 80 um (169 pF at wcs) took 102,400 um2, so the IP
   held 78 % of the MIM that rule MIM.gR recommends for a whole chip. The bank is now 16
   sg13_hv_nmos units of 216 fingers of 10 by 0.5 um (17,280 um2 of gate, 73 pF at the carrier on
   the decap bench at ss_hot), and the IP's MIM total is 34,369 um2 (make mim).

   Each hv instance carries the card's 35 ohm of gate resistance, which no practical count of
   instances brings near the drawn array's (about 0.06 ohm for the whole bank by estimate). With
   32 units of 108 fingers the VDRV ripple at ss_hot was 44.5 mV against 25.8 mV for 78 pF of
   cap_cmim in the same place, so the ripple rises with the simulated series resistance. 128 units
   gave 27.9 mV but made every whole-PA run 3.4 times slower (sweep bench at ss_hot, tt and ff_cold:
   406 to 488 CPU s against 119 to 130 s). The 16 units cost 1.26 times the CPU of the MIM bank
   (harm bench at tt, 23.0 against 18.3 s) and print 71 mV of ripple at ss_hot, 117 mV at tt and
   179 mV at ff_cold (sweep bench, schematic), with every row met; the envelope ratio at ss_hot
   moved by 0.002 between these banks. The printed ripple is therefore overstated, and the
   mismatch stands in signoff/pending until the drawn bank's resistance is known.

   A series rppd near the feed's characteristic impedance did not help. 2.6 ohm in front of the
   16 MIM squares raised the ripple at ss_hot to 74.5 mV and lowered the rail to 0.999 V, because
   the driver's carrier current flows through it, and the envelope ratio hardly moved. With 42 pF
   of MIM the ratio at ss_hot was still 0.362, so the earlier note that 38 pF left it on its limit
   no longer holds on the present core; a small bank is limited by the ripple and by the rail's
   overshoot at ff_cold (1.428 V at start-up with 42 pF).

Feedthrough at ff_cold over its budget
   The plan keeps the output at Vdd = 0 at least 25 dB under A(1.1 V) at every corner. With the MOS
   bank it reads -24.7 dB at ff_cold on the extracted core (make corners, commit 0d6f3f2), against
   -25.3 dB with the MIM bank on the core before the power-down mode. On the schematic at ff_cold
   it is -25.43 dB with the 154 pF MIM bank, -25.27 dB with 32 MOS units and -25.08 dB with the 16
   units (sweep bench, the same core otherwise), so about 0.35 dB comes from the bank's simulated
   series resistance, which also slows the switch gate's rise (55 against 42 ps) and lowers the
   output at 1.1 V by 0.1 dB, and about 0.2 dB from the other changes of this generation (the
   split M1, the gated input stage and the power-down devices, not run apart). The
   drawn bank's resistance is far lower than the simulated one, so the budget is expected back once
   the driver is drawn and extracted; until then it stands in signoff/pending. No row of the
   specification judges this figure.

Duty lost to the gated input stage
   The first stage became a NAND of RFIN and EN so that a low EN holds the switch off. With the EN
   device in series under the input NMOS (8.4 um) the switch-gate duty at tt fell from 56.7 to
   54.5 %, the output from 10.76 to 10.66 dBm, and H3 rose from -36.6 to -34.8 dBc (harm bench);
   42 um gave 56.2 % at tt but 55.9 % and H3 of -29.8 dBc at ss_hot. An always-on 120 um PMOS in
   series with the input PMOS balances the edges again, and the duty is within 0.1 % of the
   ungated stage at tt, ss_hot and ff_cold.

Control circuit
---------------

Tracking bandwidth of 32.7 MHz at ss_hot
   The first cut used a 1.6 pF Miller capacitor and crossed over at 31 MHz, which left no margin
   on the 30 MHz row at ss_hot. The capacitor was reduced to 1.26 pF and the nulling resistor
   raised to 1.2 kohm, which gives 45.9 MHz with at least 69 deg of phase margin.

Systematic Vco error of 3 to 5.5 mV
   The 40 by 1 um mirror sat 0.14 V below the gate-source voltage of the second-stage device, so
   the first stage was unbalanced. A 20 by 2 um mirror brings its gate voltage close to that of
   the second stage and the error under 1 mV, for about 3 deg of phase margin.

Level-shift pull-down drew from VDDH
   The latch's NMOS (6 by 0.45 um) were sized on a scratch DC deck of the latch alone, which was not
   kept, to sink 2.6 times what the 1 by 1 um PMOS source at ss_hot with 1.08 V on the NMOS gates;
   the PMOS source 47 to 96 uA at full gate over the corners.
   A weak pull-down on the latch's enable node sets power-down while VDDH is up and VDRV is absent.
   At 1 by 20 um it drew 16 uA while active and pulled enable down enough to raise the Vco error to
   2.68 mV at ss_hot. At 0.5 by 40 um it draws about 4 uA and the error is 2.31 mV. A scratch deck
   with VDDH ramping and no VDRV put the latch in power-down at tt, ss_cold, ff_cold and ff_hot,
   with 0.1 to 5.5 nA from VDDH.

Vco error from the leg switches
   The switches that open the summer's VC leg (100 um) and the divider (60 um) add 54 and 32 ohm at
   ss_hot to 5 kohm units, about 2 mV of Vco each, so the Vco error rows now read about 2 mV
   (sweep bench at tt, 1.99 mV, against 0.37 mV before) and 2.1 to 3.1 mV on the control circuit
   alone. The rows allow 30 mV.

RF core
-------

Drain capacitance three times the plan's
   The plan assumed 0.6 pF of device capacitance at the drain. With the switch off, the cascode's
   gate-channel charge and the S node add a hump of about 2 pF between D = 1.0 and 1.8 V, so the
   drain peaks near 1.7 V at Vdd = 1.1 V instead of the 3.9 V of a class-E, and it never returns to
   zero before turn-on. The cascode therefore takes almost none of the swing, and its conduction
   and the S-node charge dumped at each turn-on take 8 to 12 mW of the 21 to 23 mW drawn from VENV
   at ss_hot. The plan's first-cut network gave 6.8 dBm, 22.6 % and a switch peak of 1.65 V at tt.
   Lp, L0, C0 and Csh were retuned and the devices resized (M1 600 um, M2 1300 um), which gives
   7.85 dBm, 27.1 % and 1.36 V at tt on the whole PA. The output-power row stays unmet at four
   corners (see below).

Switch peak Vds above 1.5 V
   The S node rides the drain swing through the cascode's charge, so M1 reached 1.65 V at tt with
   the plan's network and 1.51 V at ff_cold with Lp at 2.9 nH. Lp of 3.2 nH brings ff_cold to
   1.45 V for 0.1 dB of output power.

Driver load grew with the switch
   M1 grew from 400 to 600 um in the first cut, so the six driver stages were scaled by 1.5, which
   kept the gate edges at 44 and 40 ps at tt for 11.2 mW. The coupled cascode gate of the current
   design loads the last stage with 1.72 pF more, and its last stage is 351/1054 um for 45 ps edges
   at tt. Stage 5 cannot grow past about 1.3 times its width rule, because the fixed stage 4 then
   no longer drives it to the rail (the switch gate reached only 0.71 V in one trial).

Output power, phase spread and envelope ratio at the slow corners
   In the first cut (M1 600 um, M2 1300 um) these rows missed on the whole PA (sweep bench,
   schematic): output power at tt, ss_cold, ss_hot and ff_hot (7.85, 7.42, 6.12 and 6.96 dBm
   against 8), the phase spread at ss_cold (9.12 deg against 8) and the envelope ratio at ss_cold
   and ss_hot (0.342 and 0.341 against 0.35). The ratio and spread follow from the 0.7 V gate
   offset that the specification fixes (Vc = 1.4 V): at Vdd = 0.5 V the cascode's overdrive at
   ss_cold is about 0.25 V, its resistance rises, and the output compresses and shifts in phase.
   A wider cascode helps the ratio and the spread but adds drain charge, which costs output power
   and efficiency and raises the switch peak at ff_cold. Three attempts were recorded. The third
   met every row and is the current design.

   Attempt 1, sizes and network values of the plan's topology. About 350 runs of a random search
   and a local optimiser over both widths, Lp, L0, C0 and Csh, with stand-ins for the driver and
   the control circuit, never exceeded about 8.1 dBm at tt. An ideal 4 ohm switch with 0.5 pF
   reaches about 11.5 dBm at 45 % with the Q = 10 coils and the 1 ohm feed, and a 7.6 ohm one
   about 10 dBm, so the coils alone do not explain the gap. The first cut is the best balance that
   this search found.

   Attempt 2, a downward L-section. A 1.05 pF shunt from X to VSS and a 4 pF C0 present about
   23 - j12 ohm at the drain, with Lp 2.1 nH, L0 0.9 nH, Csh 0.25 pF, M1 680 um and M2 1400 um.
   On the whole PA (sweep bench, schematic, all five corners) it gave 8.83, 8.15, 6.65, 9.99 and
   8.08 dBm at tt, ss_cold, ss_hot, ff_cold and ff_hot, but the envelope ratio fell to 0.337,
   0.303 and 0.313 at tt, ss_cold and ss_hot, the phase spread rose to 10.95 and 8.23 deg at
   ss_cold and ss_hot, and efficiency at ss_hot fell to 20.9 %. About 100 designs at ss_hot on a
   reduced bench (real driver, ideal Vco) lie on one trade-off between power and ratio, with at
   most 6.9 dBm at ss_hot for any design and about 6.2 dBm where the ratio holds 0.35. A lower
   drain resistance moves along that trade-off without pushing it outward, so the first cut was
   kept.

   Attempt 3, the stack balance, the switch's conduction angle and a coupled cascode gate. A
   charge measurement gave 3.7 pC to D = 1 V for the first-cut stack, about 2.56 fC per um of M2
   and 0.54 fC per um of M1, and a stack resistance at 0.5 V at ss_cold near 1060/W1 + 4600/W2 ohm,
   so the least charge for a given resistance has M1 about as wide as M2. At tt and 1.1 V the
   first cut drew 22.7 mW and delivered 6.2 mW, with 10.8 mW in M2, mostly from turning on with
   the drain still at 1.7 V. A duty below 50 % lost power (7.24 dBm at tt with 41 %), and widths
   alone traded power against the slow-corner rows (M1 1000 um and M2 1100 um gave 6.77 dBm,
   0.340 and 10.4 deg at ss_hot). Runs with an ideal cascode-gate source showed that raising VCO
   while the switch conducts lifts the ratio, and that a capacitor from S to VSS reduces the
   spread and the switch peak. The design that was kept couples the switch gate onto the cascode
   gate through 1.72 pF, so VCO sits 60 to 80 mV above its mean while the switch is on, and adds
   1.21 pF from S to VSS. M1 is 950 um and M2 830 um, stage 5 of the driver is skewed for a 56 %
   duty at the switch gate, its last stage is sized for the switch and the coupling capacitor,
   and the network is Lp 2.83 nH, L0 0.80 nH, C0 3.30 pF and Csh 0.06 pF. A first version of this
   design missed the phase spread at ff_cold (8.12 deg), because the search had judged ff_cold at
   1.1 V alone. With ff_cold's spread in the search, the whole PA meets every row at every corner
   (README, results). The cost is driver-rail power: 29.0 mW at tt and 36.6 mW at ff_cold on the
   schematic of that core (commit f705345, the README's runs of that generation).

Driver rail behind the package feed
   With VDRV fed through 1 nH and 0.5 ohm and the first cut's 38 pF of decoupling, the rail rang
   against the feed. On the sweep bench (schematic, 38 pF) the rail at the pins spanned 1.14 to
   1.45 V at ff_cold, with 135 mV of ripple over the measured cycles at 1.1 V, and the switch peak
   rose to 1.472 V. At ss_hot the envelope ratio fell to 0.3516 and the efficiency to 22.9 %. The
   decoupling was raised to sixteen 80 by 80 um cap_cmim units (154 pF). The same runs then gave
   34 mV of ripple and a rail from 1.23 to 1.36 V at ff_cold, a switch peak of 1.432 V, and at
   ss_hot a ratio of 0.359, 8.37 dBm and 24.8 %. The driver's comment had claimed 2 % ripple for
   38 pF, a figure that no run had made.

Capacitor on the S node
   The 1.21 pF from S to VSS is charged to about 1.0 to 1.3 V while the switch is off and is dumped
   through M1 at each turn-on (M1's Vds at the gate's 10 % point is printed as turnon_vds_v). Two
   smaller values were run on the sweep bench (schematic, 154 pF of driver decoupling) at tt,
   ss_hot and ff_cold. With the capacitor removed, the phase spread rose to 10.0, 10.4 and 10.0 deg
   and the switch peak at ff_cold to 1.562 V. With 0.6 pF the spread was 7.98 deg at tt and
   8.71 deg at ff_cold, and the switch peak at ff_cold 1.503 V. The turn-on Vds moved by less than
   0.1 V in both cases (1.11 V at tt without the capacitor), because the drain is still high when
   the switch turns on in this sub-optimum class-E. The capacitor stays at 1.21 pF, since both
   smaller values fail the phase-spread and switch-peak rows.

Finger-by-finger extraction
   Magic extracts every gate finger of the stack as a transistor of its own, 178 instances where
   the schematic has two. One sweep point took about 140 s instead of 22 s (tt, one thread), which
   puts the typ and track benches far past the CI budget. The single-finger instances also differ
   from the kit's multi-finger instance of the same total size. For M1 alone at tt, the
   finger-by-finger netlist gave 7 % more saturation current and about 1.5 fF more capacitance
   at S per finger than one ng = 95 instance with the same summed junction areas and perimeters,
   while the hv cascode's capacitance agreed within 0.1 %. On the whole PA the phase at Vdd = 0.3 V differed by
   16 deg between the two forms. tools/merge_fingers.py joins the fingers of each transistor into
   one multi-finger instance with summed junction areas and perimeters and keeps every extracted
   capacitor, and signoff/pa.toml simulates that netlist (its extracted key). The analog
   configurations of the two blocks judged Magic's own netlist until the second generation, and
   now judge the joined netlist as well (Block rows on the joined netlist).

Cascode gate resistance in the sign-off
   The kit's hv card adds a fixed gate resistance (rgo = 35 ohm) to every instance, whatever its
   finger count. Up to commit d8b87c6, M2 was one instance of 83 fingers in the schematic and in the
   joined extraction alike, so every table that those sign-offs printed was made with about 35 ohm
   in series with the cascode gate. The drawn gate, contacted on every finger, has about 1 ohm
   (below), and the 5 pF bypass (12 ohm at 2.6 GHz) did not hold the simulated gate. The coupling
   and S-node capacitors had been tuned on that artefact.

   M2 is now 16 instances (three of 6 fingers and thirteen of 5), and tools/merge_fingers.py cuts
   the extracted fingers into the schematic's instances. The gate bench of signoff/pa_stack.toml
   fits the series resistance behind VCO from the admittance over 0.5 to 20 GHz, so the bypass's own
   loss does not count: 3.06 ohm on the joined extraction of the drawn stack at tt (commit
   db7ce6b), 2.99 ohm on the schematic, with a gate capacitance of 1.85 pF. Sweeps of the whole PA
   at tt (schematic, commit 75ea831 basis) with M2 as 1, 12, 16 and 20 instances took 113, 143, 153
   and 166 s of CPU time, and 12 and 20 instances differed by 0.01 dB, 0.25 points and 0.35 deg of
   spread.

   Against Magic's finger-by-finger netlist (`signoff sim` of the sweep bench on a scratch copy
   whose pa_stack extraction was Magic's own, commit cbe7e23, whose circuits and layouts dcc8cdc keeps), the joined extraction gives (joined / finger by finger):

   ======== ================= =================== =================
   corner   output (dBm)      drain eff. (%)      spread (deg)
   ======== ================= =================== =================
   tt       10.72 / 10.81     39.2 / 40.1         2.98 / 2.53
   ss_hot   9.21 / 9.26       31.0 / 31.3         3.01 / 2.72
   ff_cold  11.46 / 11.56     45.4 / 46.8         4.22 / 3.82
   ======== ================= =================== =================

   That is within 0.10 dB, 1.4 points and 0.45 deg. On the earlier 950 um switch the spread at
   ff_cold differed by 0.66 deg (3.17 against 2.51 deg). With M2 as 28 and as 83 instances the
   joined netlist gave 2.98 and 2.82 deg there, so about 0.3 deg of the difference comes from M1,
   which the finger-by-finger netlist writes as 60 (then 95) single-finger devices with more drive
   than the kit's multi-finger device. M1 stays one instance, because the lv card has no gate
   resistance. The finger-by-finger sweep took 480 to 505 s at one corner, against 120 s joined.

Drawn gate of the cascode
   Each finger's gate is 10 by 0.45 um of poly, 22 squares at about 7 ohm each, contacted at both
   ends, where the contact, Via1 and the Via2 cuts onto the Metal3 strap add about 32 ohm. Fed from
   both bars, a finger is about 156/12 + 32/2 = 29 ohm, and 83 fingers in parallel 0.35 ohm. Each
   gate bar's Metal3 strap (0.75 by 77 um, about 9 ohm end to end at 0.088 ohm per square) is tapped
   by every finger and fed from both ends, about 0.75 ohm, so the two straps in parallel are about
   0.4 ohm. The left end is fed from the spine over TopMetal2 (about 0.2 ohm), so the drawn gate is
   about 0.8 ohm seen from the bypass. This is a hand calculation from the layout script, not a run;
   the simulated 3.06 ohm keeps the kit's 35 ohm per instance over 16 instances.

Overlap capacitance of the joined extraction
   Magic writes pre_layout=0 on every extracted transistor, which drops part of the overlap and
   fringe capacitance of the kit's card, and the capacitance-only extraction does not put it back.
   The joined devices now carry pre_layout=1. On the gate bench at tt the switch-gate node (M1's
   gate, XCC and wiring) is 2767 fF on the drawn stack of commit db7ce6b; on the earlier stack
   (950 um switch) it was 3367 fF with pre_layout=1, 2873 fF with pre_layout=0 and 3247 fF on the
   schematic, and the cascode gate 1839, 1724 and 1841 fF.

Retune on the drawn gate
   With the gate modelled as drawn, the schematic sweep at tt gave 10.68 dBm, 33.5 %, 17.1 % over
   all rails and 28.7 mW of driver rail (commit 75ea831). Attempts on the schematic, at tt and
   ss_hot, with the filter not yet in place (single points at 1.1 V unless noted):

   ============================================== ========== ========= =========== ============================
   change                                         dBm        drain %   all rails % outcome
   ============================================== ========== ========= =========== ============================
   chain stages 5 and 6 at 0.6                    10.64/-    33.5/-    18.7/-      edges 63 ps
   chain at 0.4                                   10.60/-    33.1/-    19.4/-      edges 80 ps
   M1 600 um, chain 0.6                           10.45/9.15 35.0/30.3 19.4/17.4
   M1 500 um, chain 0.5                           10.32/8.91 35.3/30.4 20.0/17.6   under 9 dBm at ss_hot
   M1 400 um, chain 0.4                           10.11/8.52 35.5/29.9 20.4/17.4   misses both at ss_hot
   M1 600 um, chain 0.5, no XCS2 (all points)     10.63/9.41 39.8/35.0 21.2/19.3   -24.5 dB at Vdd = 0, ff_cold
   M1 600 um, chain 0.5, XCS2 0.6 pF (all points) 10.54/9.24 37.4/32.6 20.8/18.7   kept
   the same with XCC 1.2 pF (all points)          10.48/9.20 37.1/32.3 21.2/19.0   AM through zero 4.4/6.4 %
   the same with stage 6's pmos at 351 um         10.31/8.62 39.2/34.1 21.5/18.5   under 9 dBm, -24.9 dB leak
   ============================================== ========== ========= =========== ============================

   Removing XCS2 gains 2 points but raises the output at Vdd = 0 to -24.5 dB at ff_cold. A smaller
   XCC saves driver power but bends the amplitude more at low Vdd, so the AM error against a line
   through zero, which sets the EVM's AM term, grows (4.4 against 3.9 % at tt), and the spread from
   0.3 to 1.1 V widens. XCC stays at 1.72 pF. M2 was left at 830 um.

Output filter
   Without a filter H2 at RFOUT is -8.0 to -11.2 dBc and H3 -16.3 to -26.6 dBc (harm bench, commit
   75ea831). A single trap of Q 10 from RFOUT to VSS misses -30 dBc at the capacitor corners,
   because cap_cmim's +-10 % moves it by -4.7 to +5.4 % (design-review.md, R33). The design runs
   below were made on scratch copies of commit 75ea831 with the network replaced, on the harm bench
   and on a copy of the sweep bench that runs only its 0.5 and 1.1 V points (schematic).

   The ports of pa_loadnet and pa_outnet allowed only one net, X, between a coil and a capacitor,
   so a trap to VSS could not be drawn beside a series coil. Within those ports the filter is a
   tank across L0 with shunt capacitors at X and RFOUT. The best of about 70 such designs, with Lp
   and C0 retuned, gave 25.8 % at ss_hot and an envelope ratio of 0.356, with H2 of -32.3 dBc at
   ss_hot and -34.1 dBc at ff_hot, which a linear model of the network moved to about -30 dBc with
   the coils at +-5 %. With 1 pF at D as the first arm of a pi section, efficiency at ss_hot fell to
   20.1 and 22.7 %, because the drain then sees a low impedance at the harmonics. TRAP was
   added to both blocks and RFOUT to pa_outnet, and pa_top and the fixed-bias bench follow them.

   A trap tuned near 2f0 behind the 2f0 tank gave H2 below -41 dBc at ss_hot, but H3 of -21 to
   -25 dBc at ff_hot and ff_cold (trap 1.5 nH at 5.6 GHz, tank 1.0 nH at 5.05 GHz). Above its
   resonance the tank is capacitive and the trap inductive, and the two are series resonant near
   3f0. The trap was moved between H2 and H3, where it is a capacitor at 2f0 and an inductor at
   3f0. A shunt capacitor at RFOUT beside that trap made H3 worse (0.15 pF: -28.4 dBc at tt on the
   extracted core with the coils at +5 %), because it is parallel resonant with the trap near 3f0.

   The first balance (L0 1.55 nH, trap at 6.60 GHz) met both rows on the schematic with the coils
   at +-5 %, but H3 at tt on the extracted core with the coils at +5 % was -29.5 dBc. L0 of 1.6 nH
   and the trap at 6.76 GHz give -31.6 dBc there and keep H2 at -32.0 dBc or below. A larger Lp
   raises the envelope ratio at ss_hot (2.3 nH: 0.358) but lets H3 at tt rise to -29.4 dBc in the
   same case, so Lp stays at 2.1 nH and the ratio at ss_hot is 0.354.

   Drain efficiency rises with the filter at tt, ss_cold, ff_cold and ff_hot, because the power
   that the open network delivered at 2f0 and 3f0 is no longer wasted. It falls from 29.3 to 28.1 %
   at ss_hot, and stays under 30 % at ss_hot and ff_hot as it was without the filter (sweep bench,
   commit 6094057 against 75ea831).

H3 on the schematic after the retune
   The filter was balanced on the 950 um switch. After the switch and driver were retuned, the
   schematic gave H3 of -29.8 dBc at ss_cold, 0.2 dB over the project row, while the extracted core
   gave -36.1 dBc there and met both rows at every corner (harm bench, commit dcc8cdc; `signoff sim
   --schematic` and the CI run). Two trap coils were tried on the schematic at ss_cold, tt and
   ss_hot: 0.85 nH gave H3 of -31.5, -38.6 and -33.2 dBc with H2 of -33.1, -34.0 and -33.0 dBc, and
   0.8 nH gave H3 of -33.6, -41.3 and -35.3 dBc with H2 of -32.4, -33.4 and -32.3 dBc. Each moves
   margin from H2 to H3, and H2 is the row that the coil tolerance pressed hardest (-31.6 dBc at
   ff_cold_wcs with the coils at +5 %, extracted), so the trap stays at 0.9 nH and the schematic
   figure stands in signoff/pending.

Corner crossings with the coil tolerance
   The sweep and harmonic benches were run on the extracted core of commit dcc8cdc at ss_cold_bcs,
   ss_hot_bcs, ff_cold_wcs and ff_hot_wcs with every coil at -5 % and at +5 % (scratch copies whose
   corners were the crossings). Every row of the sweep bench is met at all eight. H2 is -31.6 to
   -41.3 dBc and H3 -33.9 to -48.5 dBc. The least margins are the output power at ss_hot_bcs
   (9.21 dBm), the drain efficiency at ff_hot_wcs with the coils at +5 % (30.9 %) and the envelope
   ratio at ss_hot_bcs (0.373). The loop and startup benches were not run at the crossings.

Trap capacitor fault
   The planted fault doubles the trap capacitor. Its first description said that H2 would rise,
   but the run showed the opposite: the trap moves to 4.78 GHz, close to 2f0, H2 falls to -38 to
   -60 dBc and H3 rises to -20.7 to -21.6 dBc at every corner (harm bench, schematic), and to -19.3
   to -20.3 dBc on the extracted core. The fault is aimed at the h3 row, and its description was
   written from those runs.

Hard-switched turn-on
   The retune on the drawn gate did not reach zero-voltage switching. The switch gate passes its 10
   % point with M1's Vds, the S node, still at 0.92 V at tt, 0.83 V at ss_cold, 0.82 V at ss_hot,
   0.97 V at ff_cold and 1.02 V at ff_hot (sweep bench at Vdd = 1.1 V, turnon_vds_v, extracted core,
   make corners on a clean clone of commit 0d6f3f2), and the drain reaches 0.3 V only after the
   switch is on. Moving the duty toward 50 % or the feed coil from 1.6 to 3.0 nH changed drain
   efficiency by at most 2 points in harm-bench copies run for the design review (R41), so neither
   alone helps. Zero-voltage switching needs the cascode's charge, the shunt capacitance and the
   load phase retuned together, and is left to a later generation; every row holds its margin as it
   is (drain efficiency at least 30.6 % at ss_hot against 20 %).

Drawn core
----------

Port label moved onto a via (pa_stack)
   The G label was first placed over the G bus's via3 area, and Magic moved it onto via3, where it
   no longer labels Metal3. It now sits on plain Metal3 between the via areas. A port label must lie
   on plain paint of its own layer in the top cell.

Stacked vias losing cuts (pa_stack)
   Painting via3, via4 and TopVia1 over one area wrote only the TopVia1 cuts. via2, via3 and via4
   stacked in one area keep all three. TopVia1 is therefore always drawn beside the other vias.

Contact bars at shared guard rings (pa_autobias)
   Abutted generator cells each drew contacts on their common ring side at their own pitch, and the
   DRC deck read the merged contacts as contact bars (CntB.a1, CntB.b, CntB.b2, CntB.h1). Only one
   cell of each abutted pair now draws contacts on the shared side.

Metal2 spacing at small and long devices (pa_autobias)
   With full via coverage the 1 um start-up device's Metal2 stubs came 0.145 um from its gate bars
   (M2.b), so it uses half coverage with a Metal2 pad on the source stub for M2.d. The gate bars of
   the 2 um long mirror devices end in narrower tabs, and a drain stub extended to meet them left a
   notch (M2.a, M2.b), so the diode patch covers the full height of the bar. The Metal2 pads of
   strap vias sat 0.16 um from ring vias (M2.b); those ring vias became Metal1 ties from the end
   source column to the ring.

Wells on a body that is not a supply (pa_autobias)
   The input pair's body is the tail net and the larger device of the constant-gm pair has its body
   on its source, so each needs an n-well and tie ring of its own. Rings at least 3.34 um apart
   (1.8 um of well spacing and the 0.77 um well overhang on each side) pass DRC.

Row on a deck with no driver rail (pa_autobias)
   The block's own bench once never used {vdd}, and signoff refused it as a deck that does not
   follow the corner. Since the power-down mode the control circuit has VDRV and EN pins, and the
   deck feeds VDRV from {vdd} and holds EN high.

Drain-load deck with no supply
   The AC deck of pa_loadnet and pa_outnet (benches/drainload.sp) has no supply at all, and signoff
   refuses to run a deck over several corners that never uses {vdd}, while a bench entry takes no
   reason. `make drainload` therefore runs it one corner at a time.

M1's source stubs at the mismatched load (pa_stack)
   Into a 3:1 VSWR at ff_cold VENV drew up to 44.4 mA (vswr bench, 180 deg, on the layout and MIM
   decoupling before this generation's changes). With 10 um fingers
   and Via2 on one half of each, M1's generated Metal2 stubs carried about 0.81 mA against the
   kit's 0.6 mA for lines of 0.2 to 0.3 um, and the VSS TopMetal1 strap 14.6 mA/um against 15. M1
   is now 120 fingers of 5 um, the Metal3 bands of its two nets meet 0.24 um apart at the middle of
   the device so that every stub is fed along its whole length (about 0.39 mA a stub at 44.1 mA),
   and the VSS strap and pin are 8.9 um wide over M1 (5.0 mA/um). The tightest item is now M2's
   generated drain stubs, about 0.55 mA against 0.6 mA.

Metal4 spacing of the new straps (pa_stack)
   The first redraw put the S and VSS Metal4 straps 0.24 um apart, like Metal3, but wide Metal4
   lines need 0.6 um (M4.f). Metal3 keeps 0.24 um, Metal4 steps back to 0.6 um, and the Via3 bands
   stay inside Metal4.

Metal3 space beside the switch's gate bus (pa_stack)
   The G bus's Metal3 ended 0.01 um above its Via2 bar, 0.23 um from the VSS band over the 62 um of
   M1, where two lines wider than 0.39 um need 0.24 um (M3.e). signoff's DRC (SIGNOFF PASS in CI at
   commit f4847d4) and the kit's run_drc.py with the maximal rule set passed that space; the kit
   deck's Mn.e is a separation check between the layer and its wide part, which reports nothing when
   both lines are wide (tried with KLayout's Region.separation_check on two 10 by 1 um rectangles
   0.23 um apart). A KLayout space check of Metal1 to Metal5 over both drawn blocks, a script run by
   hand on the GDS that make layout wrote at commit f4847d4 and not kept in the project, found it.
   The bus now ends on the Via2 bar, 0.24 um from the band. The same check on this layout finds no
   such space on Metal2 to Metal5, and 0.185 um of Metal1 between each generated device's ring and
   its gate bar where the 1.0 um ring joiners meet the ring; M1.e asks for 0.22 um only over runs of
   more than 1.0 um, so the joiners stay no wider than 1.0 um.

Fault patch applied with fuzz
   After the stack's redraw the planted fault bypass_plate_off_vss.patch no longer matched its
   context, but signoff still applied it with patch's fuzz and an offset of 11 lines, while
   git apply --check refused it. Its context was brought up to date. The summer's fault no longer
   applied at all once R2 ended on the VC-leg switch, and was written again: it now swaps R1's VENV
   end with the switch's VC end, in the schematic and in the pin labels of the layout. Every patch
   passed git apply --check on a clean copy at the end of these changes.

Small devices of the power-down circuit (pa_autobias)
   At 90 % via coverage the generator's Metal2 stubs of the 1 um latch PMOS devices and the kick
   pull-down sat 0.19 um from their gate bars (M2.b); they use 50 % drain coverage and no source
   vias, their sources tied to the rings in Metal1. The 0.5 um finger of the latch pull-down left
   0.165 um, so it has no generated vias and one Via1 at each end under a 0.7 by 0.3 um Metal2 pad.
   The lv inverter's 0.51 by 0.2 um gate bars and source stub were under the 0.144 um2 of M2.d;
   the bars are widened to 0.8 um with a pad and the source stubs left out.

Leak on the extracted core
   On the extracted core (`signoff run signoff/pa.toml`, against `signoff sim --schematic` of the
   sweep bench) the output at Vdd = 0 is 0.5 to 1.1 dB lower than on the schematic at tt,
   ff_cold and ff_hot, but 0.9 dB higher at ss_cold (-28.1 against -29.0 dB of A(1.1 V)) and 0.1 dB
   higher at ss_hot. The extraction (`signoff extract signoff/pa_stack.toml pa_stack`) puts 0.01 fF
   between G and D, and 139 fF between the drain and
   source columns of M2 and 326 fF from S to VSS, almost all of it between the generated cells'
   own finger columns. The leak stays below -25 dB at every corner, and the worst corner (ff_cold)
   improved from -24.2 to -25.3 dB.

Corner crossings and the sf and fs corners
------------------------------------------

The crossings of passives against transistors were run outside CI on the whole PA: slow devices
with bcs passives (ss_cold_bcs, ss_hot_bcs) and fast devices with wcs passives (ff_cold_wcs,
ff_hot_wcs), each with the supplies and temperature of its corner, through a scratch copy of the
configuration whose corners were the crossings. With the first cut, the sweep showed the misses of
the main corners and no new one. With the coupled cascode gate, on the schematic and with the
driver rail fed ideally, every row of the sweep, loop and startup benches was met at all four.

With the package feed, the 154 pF of driver decoupling and the extracted core, the sweep bench
was run once more at the four crossings, and at the kit's sf and fs MOS corners at the typical
supplies and 27 C (sf_tt, fs_tt) and at the low supplies and 85 C (sf_hot, fs_hot), because the
drive duty rests on a skewed stage (`signoff sim` of the sweep bench on a scratch copy with those
corners). Every row of the sweep bench is met at all eight. The least margins are the output
power at ss_hot_bcs (8.45 dBm), the efficiency at ff_hot_wcs (22.8 %, 15.9 % at 0.5 V), the switch
peak at ff_cold_wcs (1.392 V) and the phase spread at ff_cold_wcs (5.35 deg). The sf and fs corners
lie inside the main corners: 8.58 and 8.73 dBm at sf_hot and fs_hot, spreads of 3.3 to 4.3 deg,
switch-gate edges of 44 to 60 ps with rise and fall within 4 ps of each other, and an output at
Vdd = 0 of -26.0 to -26.3 dB. The loop and startup benches were not rerun at these corners.

Model and EVM
-------------

Icarus Verilog 13 limits
   The first model passed tables to functions as unpacked arrays, returned values through function
   outputs and read characters with string.getc, which Icarus 13 rejects. Interpolation now takes
   the interval's row, the number checks return a bit before atoreal or atoi reads the value, the
   outputs are set in tasks, and strings are indexed as str[i].

Icarus Verilog 12 on the same machine
   Debian's Icarus 12 in /usr/bin has no continue and no return from a task, and cannot $fgets into
   a string. The first two were removed from the model, but the third is how the model reads its
   table, so the model needs Icarus 13 or newer. .ci/run stops with the version it found when the
   iverilog on PATH is older.

Verilator
   Verilator 5.046 builds the model and its testbench (verilator --binary --timing), but the first
   reader stopped on the table, because Verilator's $sscanf returns -1 whenever the input ends
   before the format does, where Icarus returns the fields it read. Its %f also passes any run of
   +-.0123456789eE to strtod, so "1.2.3" read as 1.2 and "." as 0. The reader now clears its words
   before each $sscanf and counts those filled, and in Verilator it checks the form of every number
   by character. Icarus keeps its own %f with a check for a mantissa without digits, because a
   check by character made a 128,000-sample stream take 18 s instead of 6.5 s there (Icarus indexes
   strings slowly). On that stream Verilator ran in 0.55 s against 8.5 s in Icarus, with output
   equal byte for byte (tests/test_model.py, which runs every model test in both). A loop of the
   form while (!found && $fgets(...)) lost every second stimulus line in Verilator, and the
   testbench tests $feof instead. Aligning the two readers also made Icarus refuse what the Python
   reader refuses: ``.`` and ``-.e1`` as numbers (Icarus had read them as 0), a count of points
   written ``4_`` or beyond 2^32 (read as 4 before), while ``points +4`` is now taken as 4.

Testbench wake-up on the supply current
   With supply_current left out of the testbench's sensitivity list every test still passed,
   because in each table the amplitude moved whenever the current did. A table with flat amplitude
   and phase and a moving current now catches it.

Step delay of the envelope
   A fundamental taken over single carrier cycles carries a ripple at twice the carrier while the
   envelope moves, and on synthetic carriers with hard amplitude steps the delay came out up to
   50 ps off. The track now uses one-cycle windows placed eight to a cycle, and the bench steps VENV
   with a 0.5 ns edge, which gives the known delay within 4 ps. The settled levels were first
   taken up to the next edge, so the one-cycle windows reached into it and a known 1500 ps delay
   read 1533 ps. The level windows now end 1 ns before each edge.

Phase-path delay
   The model first delayed only the envelope path. A drive-phase step on the transistors moves the
   output phase about 440 ps later at tt, so the model overstated the misalignment between the paths
   and got its sign wrong where the envelope step down is fast. The model bench now steps the drive
   phase forward and back by 30 deg at Vdd = 0.5 and 1.0 V (one run for each level) and tracks the
   output phase against the drive's over one-cycle windows, eight to a cycle. The table carries the
   mean of the four delays, and the model delays the drive phase by it. Scratch runs at tt on the
   extracted core of commit e21d9f6 (0.5 V, one step each) gave 418, 410, 374 and 267 ps for advances
   of 10, 20, 45 and 90 deg and 482, 478 and 488 ps for retards of 10, 20 and 45 deg: advance and
   retard differ by about 60 ps even for small steps, and a large advance shortens the delay. The
   bench therefore takes the mean of an advance and a retard of the same size, as it does for the
   envelope steps. An earlier figure of 316 ps at tt came from a step whose size and method are not
   recorded here.

Phase delay on synthetic data
   The first synthetic test moved only the phase step of a carrier that otherwise stayed put, and a
   known delay of 350 ps read 394 ps (0 ps read 18 ps), depending on the carrier's phase at the
   step. A one-cycle window across a phase jump keeps part of the image at twice the carrier, and
   the jump's place within the cycle then moves the measured phase. A network delays the whole
   waveform, carrier and step alike, and such a delayed copy gives its delay within 8 ps. The tests
   now use delayed copies, and the figure on the transistors is trusted to about a tenth of a
   carrier period (40 ps), which is also the spread between advance and retard.

Receiver of the EVM
   The EVM was first one complex gain fitted to the known symbols. The receiver of IEEE 802.11a
   (section 17.3.9.7) estimates each carrier's channel from the two long training symbols, which
   pass through the PA too, turns back each symbol's common phase on the pilots and decides the
   nearest point, so the model's distortion of the training symbols enters the channel estimate.
   Through the tt table of the model bench at commit 75c7fbf (extracted core, scratch run) the
   standard receiver gives -22.55 dB and the known-data fit -23.67 dB on 20 frames of 16 data
   symbols, and the known-data fit gave -23.76 dB on the earlier stream of 200 symbols without a
   preamble. The stream is now 256,000 samples, and its twelve model runs (six terms and six of the
   affine search) take about 250 CPU seconds in Icarus and 52 in Verilator with the same figures to
   the last printed digit, so the model bench runs them in Verilator.

Current returned to the envelope supply
   At ss_cold the whole PA draws -92 uA from VENV at Vdd = 0 (model bench on the extracted core,
   scratch copy of commit db85dba), because the rectified drive leak pushes current back into the
   source, and the table's first rules refused a negative current. A returned current is now
   accepted by the model and its reader, and a test reads and interpolates one.

Model figure for the summer fault
   The summer with swapped weights moves the phase and amplitude of the table too little for a row
   on them to fail at every corner. The sweep bench on a patched scratch copy of commit d29ec35
   (make extract, then `signoff sim` at the five corners) gave phase spreads of 4.18,
   2.92, 3.50, 4.55 and 6.59 deg (tt, ss_cold, ss_hot, ff_cold, ff_hot) against 4.00, 2.26, 2.19,
   5.77 and 4.13 deg unpatched, and AM errors under 2 %. What it does move at every corner is the
   efficiency at 0.5 V, because the cascode gate then sits 0.45 V high there. The table therefore
   carries the envelope-supply current, and the project row model_backoff_efficiency holds the
   model's efficiency at 0.5 V to at least 0.6 of that at 1.1 V. In `signoff run signoff/pa.toml`
   at commit 5f8a2b2 the fault's run gave 0.512, 0.539, 0.492, 0.543 and 0.543 at tt, ss_cold, ss_hot,
   ff_cold and ff_hot, against 0.801, 0.805, 0.705, 0.849 and 0.702 unpatched. The fixed-bias reference
   run gives 0.46 at tt and ss_cold on the sweep bench.
   On the second-generation core the fault's run gave 0.593, 0.665, 0.596, 0.586 and 0.519 (CI at
   commit 37b5e51), against 0.806, 0.775, 0.710, 0.865 and 0.774 unpatched, so the row no longer
   catches it at ss_cold. The fault is still caught at the other four corners and by the start-up
   row at every corner.

Envelope delay that a pure delay cannot hold
   The output amplitude follows a VENV step up with 1.56 ns of delay at tt but a step down with
   0.22 ns (2.49 and 0.55 ns at ss_hot), because on the way up it waits for the control loop to
   raise the cascode gate, and on the way down the drain supply limits it at once. The model holds
   one delay, the mean of the two.

EVM test time
   Twenty symbols through the model made the EVM tests take 21.6 s. With 8 symbols no sample
   clipped at an 8 dB clip, so the clip-only comparison had nothing to measure. The tests through
   the model now use 8 symbols at a 6 dB clip (99 of 5,120 samples clipped).

Clip level of the OFDM envelope
   The EVM was first taken with the clip 8 dB above the RMS level. Through the tt and ss_hot tables
   (model bench at commit db85dba, scratch copy), 200 symbols gave these figures in dB:

   ======== ====== ====== ====== ====== ====== ======
   clip     5 dB   6 dB   7 dB   8 dB   9 dB   10 dB
   ======== ====== ====== ====== ====== ====== ======
   tt       -23.65 -23.60 -22.93 -22.26 -21.75 -21.30
   ss_hot   -21.99 -21.42 -20.69 -20.16 -19.89 -19.75
   ======== ====== ====== ====== ====== ====== ======

   At 6 dB the clipping alone is -30.5 dB and 1.9 % of samples clip, and 56 % of samples lie below
   0.5 V (73 % at 8 dB). The clip is now 6 dB, the lowest level at which the clipping alone stays
   5 dB under the stretch row.

EVM stretch row
   The EVM through the model misses the -25 dB stretch row at every corner (-21.4 to -24.1 dB,
   `signoff run signoff/pa.toml` at commit 5f8a2b2, known-data fit). Its AM term is the largest at
   every corner but ff_cold. This entry first put the AM term down to the bend of the amplitude
   below about 0.3 V and the 5 % of full scale left at Vdd = 0, and the three attempts below aimed
   at that floor. The cause is another: removing the bend and the floor moves the AM term by only
   0.1 to 0.3 dB through the signed-off tables, while an amplitude proportional to Vdd from 0.3 to
   1.1 V moves it from -25.5 to -29.6 dB at tt and from -22.4 to -28.8 dB at ss_hot (review of the
   signed-off core). The term follows the offset of the amplitude's straight part, which reaches
   zero at 0.07 to 0.14 V, and which the best-line AM row cannot see (Offset of the amplitude,
   below). The first three attempts were each made through the tt and ss_hot tables above at a
   6 dB clip. The clip level itself (above) gains at most 0.6 dB over 6 dB. Gating the
   drive wherever the envelope is below 30 mV changes the figure by less than 0.02 dB (scratch
   script on the model output). A static predistortion of the envelope and phase through the
   inverse of the table reaches -29.5 dB at tt and -28.0 dB at ss_hot (-27.3 and -27.4 dB with
   the amplitude alone), but it belongs to the transmitter and not to the PA, so the row keeps
   the plain envelope and the model bench prints the predistorted figure beside it. Earlier, the
   neutralisation of the drive leak tried for R14 made the EVM through the tt table about 6 dB
   worse. The planted summer fault (Vco = Vdd/2 + 1.4 V) gives -24.3 to -26.3 dB (its fault run in
   the same signoff run), because a cascode gate held higher at low Vdd bends the amplitude less,
   but it breaks the control law that the Vco error rows fix and costs about 40 % of the efficiency
   at 0.5 V, so no change of the control law is open to the EVM. The row stands in
   signoff/pending with its best figure.

Offset of the amplitude
   The EVM's AM term follows the offset of the amplitude's straight part: at Vdd = 0.5 V the cascode
   gate sits only 0.7 V above the envelope, the cascode's resistance rises, and A(0.5)/A(1.1) is
   0.365 to 0.40 against 0.4545. Three attempts on the circuit were each run through sweep, harm,
   loop and startup at the five corners, typ at tt and the model bench at the five corners, in
   scratch copies of commit 75c7fbf (`signoff sim`, schematic of the changed stack for A1 and A3,
   its drawn and extracted layout for A2). The EVM of every table was then taken with the receiver
   of IEEE 802.11a (tools/pa_evm.py at commit a6fc6cc, 16-QAM). Figures at tt / ss_hot:

   ============================ ========= =================== ============= ============= =========
   change                       ratio     AM through zero (%) EVM (dB)      AM term (dB)  drain %
   ============================ ========= =================== ============= ============= =========
   none, extracted              .398/.365 4.19/6.65           -22.55/-19.20 -24.30/-19.94 39.2/31.0
   none, schematic              .397/.366 4.23/6.58           -22.20/-19.09 -24.13/-19.93 38.7/30.4
   A1, bypass 2.5 pF, schematic .408/.384 3.39/5.23           -24.17/-21.61 -26.46/-22.63 38.9/30.6
   A2, M2 1080 um, extracted    .411/.386 3.24/5.17           -23.81/-21.20 -26.38/-22.27 37.7/31.5
   A3, M2 1330 um, schematic    .419/.401 2.63/4.14           -24.36/-22.51 -27.71/-23.99 36.9/31.2
   ============================ ========= =================== ============= ============= =========

   Over the five corners the EVM ranged from -21.6 to -24.2 dB (A1), -21.2 to -24.3 dB (A2) and
   -22.5 to -24.4 dB (A3), worst at ss_hot in each, and the model rows held at every corner.

   A1 halves the cascode gate's bypass, so that the coupled switch gate lifts VCO further while the
   switch conducts (28 to 95 mV above its mean at tt against 21 to 65 mV). A2 and A3 widen the
   cascode (21 and 26 instances), so that its resistance, which rises as Vdd falls, is a smaller
   part of the stack's. Every row of the specification held at every corner in all three. The
   project's H3 row read -29.99 dBc at ss_cold on A1's schematic, as today's schematic misses it
   there (-29.8 dBc), and the extracted core judges it. The mismatch bench was not run on them. A2 was
   drawn (pa_stack 11,160 um2, SIGNOFF PASS of its own configuration, cascode gate 2.61 ohm).

   None was adopted. Each moves the EVM by 1.3 to 3.4 dB and none reaches -25 dB at ss_hot, and
   each breaks a budget of the plan. The output at Vdd = 0 at ff_cold rises over the -25 dB
   feedthrough budget in all three (-23.9, -24.77 and -24.7 dB), because the coupling that lifts VCO
   and the wider cascode also pass more of the drive to the drain. A2 and A3 cost 1.5 and 2.3 points
   of drain efficiency at tt, and A2 7 deg of the loop's phase margin (60.4 deg at ff_hot).
   Screened at tt and ss_hot alone: XCC at 2.5 pF (.406/.378, 3.61/5.73 %, -25.8 dB at Vdd = 0 at
   tt), a drain load about 25 % higher (C0 1.30 pF, Lp 1.96 nH, .405/.373, 8.92 dBm at ss_hot), M2
   at 1580 um (.425/.410, 34.4/29.9 %), A2 with the bypass of A1 (.420/.401, -23.9 dB at Vdd = 0 at
   tt) and A2 with a 0.9 pF S-node capacitor (-25.06 dB at Vdd = 0 at ff_cold, 36.1/30.1 %).
   The shortfall of the gain at 0.5 V, 1 - 2.2 A(0.5)/A(1.1), falls as 1/W2 (0.194, 0.149 and
   0.119 at ss_hot for 830, 1080 and 1330 um), so a proportional amplitude by width alone needs
   several times today's cascode, with its charge and leak. Behind the best affine map of the
   envelope onto Vdd (an offset of 0.08 V at tt and 0.13 V at ss_hot, the transmitter's choice) the
   same tables give -27.0 and -26.9 dB, which confirms the offset as the cause. The cascode's width
   belongs with the zero-voltage-switching retune that the plan leaves to a later generation, where
   the stack's charge, the shunt capacitance and the leak are set together.

Efficiency plot below 0.3 V
   The first plot of the drain efficiency against Vdd rose again below 0.2 V (31 % at 0.1 V at
   ss_cold), because the output there is mostly drive feedthrough, which VENV does not pay for. The
   plot now starts at 0.3 V. Its first PNGs were also written with mode 600 from their temporary
   file; the file is now made readable before it is moved into place.

Benches and tools
-----------------

Kit wire resistor refused by signoff
   signoff refuses a listed cell whose schematic uses the kit's Rparasitic ('has no .subckt
   Rparasitic'), while it accepts cparasitic. Wire and coil losses are written as plain resistors
   with the temperature coefficient of Rparasitic (3.53e-3 per K). This stands as a 'tool:' row in
   signoff/pending.

Control-block parsing in ngspice
   Inside .control, a comparison such as 'if $state eq off' is read as a vector expression, and
   list items such as 0p3 are parsed as numbers. The loop bench indexes its lists with numbers
   and builds names that start with a letter. A corner parameter such as {vdd} is not expanded
   inside .control either, so a level that a script needs is taken from a node.

Drawn stack for tape-out
   The first drawn stack took 29.6 mA out through 4.5 um of Metal5 at its VSS pin, three times the
   kit's 2 mA/um, and its D pin had room for about 11 TopVia1 cuts. D and VSS now leave on
   TopMetal1 over their whole straps (160 and 70 TopVia1 cuts), and the pins are as wide as the
   straps. In the first try the TopMetal1 spine that joins the bypass to the cascode gate sat
   1.15 um from XCC's top plate and left 0.5 um notches against the bypass top plates (TM1.b). XCC
   moved 1 um to the left, and the spine and the bypass top plates became one TopMetal1 plate.
   Via4 and TopVia1 are drawn in separate bands of each strap, because Magic keeps only one of two
   stacked contacts that share Metal5.

Settling of an envelope point
   Each point of the sweep, typ, harmonic and fixed-bias benches and of the model bench ran for
   44 ns. A 32 ns run gave the same figures within 0.001 dB, 0.004 points and 0.01 deg at tt and
   ss_hot (sweep bench, schematic, M2 as 16 instances), the Vco error within 0.11 mV, and 27 % less
   CPU time (112 against 153 s at tt). Every point now stops at 32 ns.

Breakpoint written twice
   With M2 as 16 instances the model bench's envelope-step run wrote four time points twice, and the
   step delay refused the file ('time must rise strictly'). ngspice writes a breakpoint's time twice.
   The data reader now keeps the later of two rows with the same time.

Block rows on the joined netlist
   The drawn blocks' own configurations judged Magic's finger-by-finger netlist, in which M2's gate
   resistance is 0.89 ohm, not the joined netlist that the whole PA uses. Both now name the joined
   netlist (extracted = "$joined"). signoff then refuses to extract while that file is missing, so
   make extract calls signoff extract with joined set empty and joins the fingers afterwards. The
   summer fault of signoff/pa_autobias.toml builds with make extract for the same reason.

Design prints that did not move
   The sweep bench first printed the cascode's Vds - Vdsat at its current peak and the least
   second-stage current within a carrier cycle from the devices' @-values. Those vectors hold
   their operating-point value for the whole transient, so both prints were operating-point
   figures. They were removed from the sweep bench and stand in signoff/pending.

Concurrent runs of one bench
   Two 'signoff sim' runs of the same bench at different corners, started together from one
   project folder, lost their results. Corners of one bench are run one after another, or each run
   gets its own folder with `signoff sim --out` (make typ and make corners use one each).

rppd temperature coefficient
   Before the summer was trusted over temperature, a DC run of one 3 by 57 um rppd unit on the
   typical resistor corner gave 4.910, 4.944 and 4.998 kohm at -20, 27 and 85 C, about 170 ppm/K,
   which is the model's tc1. The resistor keeps its temperature coefficient in ngspice.

Circuit faults in a drawn block
   The two control-circuit faults patch circuits/pa_autobias.sp and layout/pa_autobias.tcl
   together. In signoff/pa.toml their build is make extract, not make layout alone, because the
   whole PA is simulated from the netlist with the fingers joined, which a rebuilt GDS leaves
   stale. With that build both faults were caught (faults check of `signoff run signoff/pa.toml`,
   36 s). On copies, the patched layouts still match their patched schematics in LVS, so each fault
   is caught by its row and not by LVS.

CI time
   `bash .ci/run` on a clean clone of commit 8eb5bf2 with an empty HOME took 672 s on 8 cores and
   66 CPU minutes, with 30 mismatch samples at tt, both circuit faults on the extracted core and
   the two drawn blocks' configurations. The first cut's CI had taken 6.1 minutes before the core
   was drawn.
   `make corners` on a clean clone of commit 0136c9d took 2158 s on 8 cores and 197 CPU minutes,
   most of it the 150 mismatch samples of the track bench.
   With the model bench, `signoff run signoff/pa.toml` at commit 5f8a2b2 took 1960 s and 165 CPU
   minutes, of which the faults took 1017 s: signoff runs a fault's corners two at a time, and
   each model bench then ran only two ngspice runs at once. With four at once and the EVM's model
   runs side by side, `bash .ci/run` on a clean clone of commit 3fe2634 took 1617 s, with 490 s of
   faults.
   The second generation made every whole-PA transient about 1.35 times as long (M2 as 16
   instances). With every envelope point stopped at 32 ns and the harmonic rows on a one-point
   bench, `bash .ci/run` on a clean clone of commit dcc8cdc took 947 s on 8 cores, with 538 s of
   rows and 325 s of faults in `signoff run signoff/pa.toml`.

Row status on a partly extracted PA
   signoff reports the whole-PA rows as met on the schematic, and writes schematic in the netlist
   column of values.csv, while pa_driver, pa_loadnet and pa_outnet stay schematic. Its notes line
   names exactly those three as simulated from the SPICE netlist, and the runs' cells.spice holds
   the extracted pa_stack and pa_autobias, so the README marks these figures as extracted.


Cost of the EN-edge bench
   Two 200 ns windows with the drive running cost 142 to 168 CPU s a corner (enedge bench, tt and
   ff_cold, schematic). reltol = 1e-3 halves that but lowers the cascode's Vds peak by 70 mV, so the
   bench keeps the 1e-4 of the other benches. Its windows start at each EN edge and hold 200 ns,
   and no fault is aimed at it.

Peaks of the load-mismatch bench
   At every phase the switch's whole-run Vds peak, 1.19 V, falls in the first carrier cycle, before
   the reflection has come back from the line; over the measured last ten cycles it is 0.99 to 1.14
   V (make vswr at ff_cold on a clean clone of commit 53d212d). The line presents other loads at the
   harmonics than a lumped load with the same reflection at the carrier, so figures from a lumped
   load differ (the design review's run with a lumped load gave cascode peaks of 2.52 to 2.77 V
   where the line gave 2.11 to 2.74 V on the earlier core and gives 1.96 to 2.62 V now). The bench
   prints both the whole-run and the steady peaks.

EN seen as a change at time 0 in the model
   The model first stopped whenever EN changed while its table had no power-down lines. Verilator
   reports a variable's initial value as a change at time 0, so every run stopped. The model now
   stops only when EN is low on such a table, and a rise at time 0 changes nothing.

CI near its 30 minutes
   The first CI run with the power-down benches and the MOS decoupling took 1679 s on 8 cores (clean
   clone of commit 53d212d). signoff started the benches in the order of their rows, the locked rows
   first, so the EN-edge bench, whose rows were the last of the project's, started at 1037 s and
   kept five cores alone until 1316 s. The EN-edge rows now come first among the project's rows, so
   the bench starts beside the model benches. That gained nothing in the next run (commit 151bc06,
   1682 s, 1330 s of rows): the EN-edge benches then shared the cores with the model benches' own
   four parallel runs each and with the last track samples, and ran two to three times longer. The
   rows cost about 8,400 CPU s by the README's table of make corners, which bounds the stage near
   1,050 s on 8 cores. Two later runs with no bench changed took 1784 s (commit 30d8519, 1397 s of
   rows) and 1807 s (commit def6e4c, 1394 s of rows, 140 s of tests against 120 s), so the same
   benches move CI by about two minutes from run to run, and the run at def6e4c was 7 s over 30
   minutes. The next two took 1848 s (commit f4847d4, 1404 s of rows) and 2243 s (commit 3abc7ac,
   1759 s of rows), with no bench changed. It is not fixed yet and stands in signoff/pending.

Datasheet too long to keep open
   The datasheet had grown to 1,724 lines, most of them design prints, the strap table, reference
   runs judged by no row and list tables of one line a cell. Those now stand in the sections
   below, and tables are CSV tables of one line a row (tools/results_table.py --rst writes them so).

Design prints
-------------

These are printed by the sweep, typ, model, wakeup and enedge benches of `make corners` on a clean
clone of commit 0d6f3f2 and are judged by no row. The output at Vdd = 0 is the drive feedthrough.
The AM error against a line through zero is the figure that the EVM's AM term follows. The
envelope-path delay is the delay of the output amplitude behind the VENV pin, from the area above
each normalised step of a VENV step from 0.5 to 1.0 V and back (0.5 ns edges). It is longer for the
step up, which waits for the control loop to raise the cascode gate, than for the step down, and the
model holds the mean of the two.

Extracted core:

.. csv-table::
   :header-rows: 1

   figure, tt, ss_cold, ss_hot, ff_cold, ff_hot
   output at Vdd = 0 against A(1.1 V) (dB), -25.9, -28.3, -27.1, -24.7, -26.1
   phase at Vdd = 0 (deg), -149, 120, 107, -78, -160
   "phase spread, 0.2 to 1.1 V (deg)", 15.4, , , ,
   "AM error from a line through zero, 0.5 to 1.1 V (% of full scale)", 4.15, 5.73, 6.81, 2.22, 3.92
   H2 at 1.1 V (dBc), -35.2, -34.4, -33.8, -40.4, -37.6
   H3 at 1.1 V (dBc), -44.0, -39.8, -40.2, -47.2, -45.9
   efficiency over all rails at 1.1 V (%), 21.3, 25.5, 17.8, 22.7, 18.8
   envelope-supply current at 1.1 V (mA), 28.3, 27.0, 25.6, 27.9, 26.8
   driver-rail power at 1.1 V (mW), 20.4, 15.4, 15.1, 25.0, 16.7
   control-rail power at 1.1 V (mW), 4.8, 3.3, 4.3, 5.5, 5.5
   "driver-rail ripple at the pins, 1.1 V (mV p-p)", 120, 74, 71, 183, 106
   "driver rail at the pins, least (V)", 1.076, 0.996, 0.997, 1.143, 0.970
   "driver rail at the pins, greatest (V)", 1.237, 1.108, 1.108, 1.367, 1.113
   "M1 Vds at the gate's 10 % point, 1.1 V (V)", 0.92, 0.83, 0.82, 0.97, 1.02
   "switch-gate rise, 10 to 90 % (ps)", 79, 107, 112, 58, 81
   "switch-gate fall, 90 to 10 % (ps)", 62, 87, 94, 43, 67
   "model amplitude against transistors, 0.55 to 1.05 V (% of A(1.1 V))", 0.03, 0.02, 0.06, 0.02, 0.03
   "model phase spread, 0.5 to 1.1 V (deg)", 2.75, 1.59, 2.95, 4.71, 4.79
   "model phase spread, 0.2 to 1.1 V (deg)", 15.4, 11.5, 15.7, 19.1, 19.9
   model AM error from best line (% of full scale), 0.23, 0.30, 0.37, 0.17, 0.33
   model drain efficiency at 0.5 V (%), 30.4, 31.5, 20.9, 38.6, 24.9
   model drain efficiency at 1.1 V (%), 37.6, 40.7, 29.5, 44.3, 32.1
   "envelope-path delay, step up (ps)", 1585, 3068, 3119, 739, 1044
   "envelope-path delay, step down (ps)", 475, 1128, 1031, 194, 171
   "envelope-path delay in the model, mean (ps)", 1030, 2098, 2075, 466, 607
   "phase-path delay in the model, mean of four steps (ps)", 441, 446, 439, 385, 434
   "amplitude behind phase, envelope step up (ps)", 1144, 2622, 2680, 354, 610
   "amplitude behind phase, envelope step down (ps)", 34, 682, 593, -191, -263
   "EVM, known-data fit of one gain (dB)", -23.8, -21.0, -20.3, -24.6, -23.2
   "EVM, AM term (dB)", -24.4, -20.5, -19.7, -29.0, -25.1
   "EVM, PM term (dB)", -25.1, -26.6, -25.0, -23.5, -23.2
   "EVM, delay term (dB)", -29.3, -27.9, -27.9, -29.6, -29.5
   "EVM, clipping alone (dB)", -29.6, -29.6, -29.6, -29.6, -29.6
   EVM behind a static predistortion from the table (dB), -29.3, -27.8, -27.9, -29.5, -29.5
   EVM behind the best affine map of the envelope (dB), -27.0, -27.4, -26.8, -24.5, -25.1
   offset of that map at zero envelope (V), 0.081, 0.117, 0.130, 0.036, 0.081
   wake-up at Vdd = 0.3 V (ns), 77, 100, 95, 63, 71
   wake-up at Vdd = 1.1 V (ns), 81, 105, 97, 67, 74
   "cascode peak Vds, 200 ns after EN falls (V)", 1.74, 1.68, 1.44, 1.89, 1.56
   "cascode peak Vds, 200 ns after EN rises (V)", 1.95, 1.82, 1.54, 2.26, 1.83

The design prints were not run on the schematic at this commit.

Straps and current density
--------------------------

The stack's average current is the envelope-supply current. It flows from D through M2 and M1 to
VSS, while G and VCO carry no average current. Into 50 ohm at Vdd = 1.1 V it is 28.3 mA at tt and
25.6 mA at ss_hot (sweep bench, extracted core, make corners at commit 0d6f3f2). The straps are
sized for the most that VENV drew into a 3:1 VSWR, 44.1 mA at a reflection angle of 180 deg (16.7
ohm) at ff_cold (vswr bench, extracted core, on the core before the MOS decoupling; the present core
draws 42.2 mA there, make vswr on a clean clone of commit 53d212d), and every current in the table
is at 44.1 mA. The kit's figures are those of the SG13G2 Process Specification (section 2.15) for 11
years at 105 C.

A strap fed along its length is given with its width across the current. The TopMetal1 straps are
given as if all the current left from one end, although each pin covers its whole strap. The
generated finger stubs of Metal2 are 0.2 um wide, so the kit's 0.6 mA for narrow lines applies, and
their figures are estimates. A stub between two fingers collects the current of both, and its
largest current is the share that enters beyond its Via2 band, 52 % of an M2 finger and 53 % of an
M1 finger. M1 is drawn in 120 fingers of 5 um, and each of its columns carries 0.74 mA.

.. csv-table::
   :header-rows: 1

   net, item, layer, width (um) or cuts, current (mA), density, kit figure
   D, "strap and pin, 68.5 um long", TopMetal1, 6.46, 44.1, 6.8 mA/um, 15 mA/um
   D, strap to TopMetal1, TopVia1, 160 cuts, 44.1, 0.28 mA/cut, 1.4 mA/cut
   D, "strap over M2, fed along 69.5 um", "Metal4, Metal5", 69.5, 44.1, 0.63 mA/um, 2 mA/um
   D, strap, "Via3, Via4", 1296 cuts each, 44.1, 0.03 mA/cut, 0.4 mA/cut
   D, "strap over M2, fed along 69.5 um", Metal3, 69.5, 44.1, 0.63 mA/um, 2 mA/um
   D, "drain stubs, 42 columns", Via2, 420 cuts, 44.1, 0.11 mA/cut, 0.4 mA/cut
   D, "drain stubs of M2, generated", Metal2, 42 stubs, 1.06 a stub, about 0.55 mA, 0.6 mA
   "D, S", "M2's columns, generated", "Contact, Via1", "27, 22 cuts a column", 1.06 a column, "0.04, 0.05 mA/cut", "0.3, 0.4 mA/cut"
   S, "source stubs of M2, generated", Metal2, 42 stubs, 1.06 a stub, about 0.55 mA, 0.6 mA
   S, M2 source stubs and strap, "Via2, Via3", "420, 1296 cuts", 44.1, "0.11, 0.03 mA/cut", 0.4 mA/cut
   S, bridge from M2's source to M1's drain, Metal4, 61.8, 44.1, 0.71 mA/um, 2 mA/um
   S, "M1 drain strap, fed along 61.8 um", Metal3, 61.8, 44.1, 0.71 mA/um, 2 mA/um
   S, M1 drain strap and stubs, "Via3, Via2", "512, 305 cuts", 44.1, "0.09, 0.14 mA/cut", 0.4 mA/cut
   S, "drain stubs of M1, generated", Metal2, 61 stubs, 0.74 a stub, about 0.39 mA, 0.6 mA
   "S, VSS", "M1's columns, generated", "Contact, Via1", "14, 11 cuts a column", 0.74 a column, "0.05, 0.07 mA/cut", "0.3, 0.4 mA/cut"
   VSS, "source stubs of M1, generated", Metal2, 60 stubs, 0.74 a stub, about 0.39 mA, 0.6 mA
   VSS, source strap, "Via2, Via3", "300, 520 cuts", 44.1, "0.15, 0.08 mA/cut", 0.4 mA/cut
   VSS, "source strap, fed along 61.8 um", Metal3 to Metal5, 61.8, 44.1, 0.71 mA/um, 2 mA/um
   VSS, "Metal4 to Metal5, over the G bus", Via4, 456 cuts, 44.1, 0.10 mA/cut, 0.4 mA/cut
   VSS, strap to TopMetal1, TopVia1, 216 cuts, 44.1, 0.20 mA/cut, 1.4 mA/cut
   VSS, "strap and pin over M1, 61.1 um long", TopMetal1, 8.9, 44.1, 5.0 mA/um, 15 mA/um
   VCO, "gate bars, both, to the Metal3 straps", Via2, 334 cuts, 0, ,
   VCO, right column to the spine, TopVia1, 34 cuts, 0, ,
   VCO, "left column, from the spine over TopMetal2", "TopVia1, TopVia2", "18, 6 cuts", 0, ,
   VCO, XCC bottom plate to the spine, TopVia1, 27 cuts, 0, ,
   G, "M1's gate bar to the bus, bus to XCC's top plate", "Via2, Via3, Via4, TopVia1", "148, 48, 36, 12 cuts", 0, ,

The widths and cut counts are read from the GDS of `make layout` with M1 in 120 fingers of 5 um.
The tightest items are the generated Metal2 stubs of M2, about 0.55 mA against 0.6 mA. The D and S
bands of Metal3 already meet at the middle of M2 with the least space, so these stubs can only be
relieved by a cascode with shorter fingers. Next come the stubs of M1 at about 0.39 mA and the D
strap's TopMetal1 at 6.8 mA/um if all of the current left from one end.

Harmonics at commit 6094057
---------------------------

Figures from `signoff sim` of the harm bench at commit 6094057, the extracted core from make extract
at that commit, and the coil tolerance from copies of pa_outnet with every coil scaled by 0.95 and
1.05. Commit 6094057 predates the retune of the switch and the driver; the datasheet gives the
present figures.

.. csv-table::
   :header-rows: 1

   figure, tt, ss_cold, ss_hot, ff_cold, ff_hot
   "H2, schematic (dBc)", -33.9, -32.7, -32.2, -38.6, -36.0
   "H3, schematic (dBc)", -35.7, -40.5, -46.4, -36.2, -38.4
   "H2, extracted core (dBc)", -34.0, -33.0, -32.4, -38.7, -36.1
   "H3, extracted core (dBc)", -33.7, -40.9, -36.3, -35.7, -36.4
   "worst H2, schematic, coils +-5 % (dBc)", -32.1, -32.3, -31.8, -32.5, -31.8
   "worst H3, schematic, coils +-5 % (dBc)", -34.6, -37.7, -41.5, -34.5, -35.9

Fixed-bias comparison
---------------------

This is a reference run, as in the reference paper's comparison, and it judges no row. The same
circuit is simulated with the control circuit replaced by a source of its output at Vdd = 1.1 V
(Vdd + Vc/2 = 1.8 V) behind 2 kohm, on the sweep bench (benches/fixedbias.sp, `make fixedbias`,
commit 5f8a2b2, extracted core). The RF average of the cascode gate is then 1.804 V at Vdd = 1.1 V
and 1.809 V at 0.5 V (tt). This comparison was made on the first-generation core, with 35 ohm on
the cascode gate, and was not rerun on the second-generation core.

.. csv-table::
   :header-rows: 1

   figure, "fixed bias, tt", "auto-bias, tt", "fixed bias, ss_cold", "auto-bias, ss_cold"
   "phase spread, 0.5 to 1.1 V (deg)", 7.50, 4.00, 5.81, 2.26
   AM error from best line (% of full scale), 1.53, 0.37, 0.79, 0.16
   drain efficiency at 0.5 V (%), 13.0, 22.9, 15.4, 26.8
   drain efficiency at 1.1 V (%), 28.2, 28.6, 33.1, 33.4
   output power at 1.1 V (dBm), 9.72, 9.69, 9.97, 9.92
   envelope ratio A(0.5 V)/A(1.1 V), 0.384, 0.390, 0.394, 0.380

The auto-bias halves the phase spread, cuts the AM error by four to five and raises the drain
efficiency at 0.5 V by about 10 points, while the figures at 1.1 V, where both bias the cascode gate
alike, move by less than 0.05 dB and 0.5 points.

`make evm` printout
-------------------

On a fresh clone of commit 37b5e51, on the core before the power-down mode and the MOS
decoupling, `make evm` built the tt table of `make model` and printed, in 380 s on 8 cores:

::

    $ make evm
    == 16qam
    # evm_db is the receiver of IEEE 802.11a, section 17.3.9.7, and evm_fit_db one gain on the known data
    # each term is a model run with that impairment alone, and every term includes the clipping at 1.1 V
    modulation = 16qam
    evm_db = -22.553
    evm_fit_db = -23.670
    evm_am_db = -24.298
    evm_pm_db = -25.061
    evm_delay_db = -29.262
    evm_clip_db = -29.563
    evm_predistorted_db = -29.256
    evm_affine_db = -26.966
    affine_offset_v = 0.0807
    rms_v = 0.5513
    clip_v = 1.1000
    clipped_fraction = 0.01475
    below_0p5_fraction = 0.52314
    frames = 20
    data_symbols = 16
    clip_db = 6.00
    == 64qam
    # evm_db is the receiver of IEEE 802.11a, section 17.3.9.7, and evm_fit_db one gain on the known data
    # each term is a model run with that impairment alone, and every term includes the clipping at 1.1 V
    modulation = 64qam
    evm_db = -22.603
    evm_fit_db = -23.775
    evm_am_db = -24.323
    evm_pm_db = -25.247
    evm_delay_db = -29.642
    evm_clip_db = -29.946
    evm_predistorted_db = -29.630
    evm_affine_db = -27.192
    affine_offset_v = 0.0807
    rms_v = 0.5513
    clip_v = 1.1000
    clipped_fraction = 0.01452
    below_0p5_fraction = 0.52344
    frames = 20
    data_symbols = 16
    clip_db = 6.00
