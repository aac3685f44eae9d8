Design review
=============

The plan was reviewed against the specification before the first circuit was drawn, again when
the blocks were first joined, and a third time after the coupled cascode gate had met every row on
the schematic (R14 to R18). Each finding below is a failing case that was worked through by
hand or shown by a short simulation, the severity that it carried for the plan, the change that
answers it, and the bench, row or test that covers it now. No limit of the specification was eased
for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The divider from VCO to the minus input sat inside the control circuit with VCO as its only
       output, so a loop-gain probe on VCO saw only the load and the phase margin could not be
       measured.
     - high
     - pa_autobias has a separate FB port at the top of the divider. pa_top joins VCO and FB at the
       cascode gate, and the loop bench breaks the loop between them.
     - loop bench, phase_margin row
   * - R2
     - With Vco = Vdd + 0.7 V and a cascode threshold near 0.7 V, the cascode's on-phase overdrive at
       Vdd = 0.5 V is only 0.25 to 0.4 V. A cascode sized for 6 ohm at full envelope compresses the
       output there and the envelope is not restored.
     - high
     - M2 is sized for the low envelope, and the network runs as a sub-optimum class-E. The design
       that meets the rows couples the switch gate onto the cascode gate (R13), which raises the
       cascode's overdrive while the switch conducts.
     - sweep bench at every corner (envelope_ratio, am_error, pm_spread rows)
   * - R3
     - A bias fed from the control rail through a resistor loses a quarter of its current at
       ss_hot, and the tracking bandwidth falls to 27 to 32 MHz.
     - high
     - Constant-gm bias with its own start-up circuit, so the GBW spreads only with R times C.
     - loop bench at every corner (track_bw row), startup bench
   * - R4
     - The phase margin falls near 53 deg once the wcs bypass, the gate of the wider cascode and the
       mirror's pole-zero pair are counted.
     - high
     - Load budgeted at 8.5 pF, second stage near 1.2 mA, mirror and summing-node poles in the
       margin budget.
     - loop bench, switch on and off at 0.3, 0.7 and 1.1 V (phase_margin row), and the
       miller_on_wrong_node fault
   * - R5
     - About 0.2 V of carrier ripple on VCO reaches the second-stage gate through the Miller
       capacitor and can cut the second stage off within a cycle, which rectifies into Vco error.
     - medium
     - The second stage carries about three times the ripple current.
     - sweep bench (vco_error row), track bench
   * - R6
     - Switch-gate edges from a fan-out-4 taper are about twice the 30 ps that the plan assumed.
     - medium
     - The last stage runs at a fan-out near 1.5, edges are budgeted at 45 ps typical and 70 ps at
       ss_hot, and the driver-rail power is stated.
     - sweep bench prints gate_rise_ps, gate_fall_ps and driver_mw
   * - R7
     - A minimum-width 5 kohm rppd unit has 0.96 % sigma, which alone gives 21 mV of Vco error at
       3 sigma.
     - medium
     - Summer units of 3 by 57 um.
     - track bench, vco_error_mismatch row (30 samples)
   * - R8
     - Once pa_autobias is drawn, a fault patched into its SPICE alone never reaches the extracted
       netlist, and the weight swap cannot fail the model's phase row, because the table is
       rebuilt from the same faulty transistors.
     - medium
     - Each circuit fault in a drawn block patches the SPICE and the layout script together, and its
       build is make extract. The weight swap is caught by the startup row and, through the model,
       by the project row on the table's back-off efficiency (model_backoff_efficiency), since the
       table carries the envelope-supply current.
     - faults: miller_on_wrong_node fails phase_margin, summer_weights_swapped fails startup,
       summer_weights_swapped_model fails model_backoff_efficiency (at every corner on the first
       core, at four of five on the second, where ss_cold reads 0.665),
       bypass_plate_off_vss fails LVS (signoff/pa_stack.toml)
   * - R9
     - The output-power budget left out the feed coil's loss.
     - low
     - Budget restated with the coil losses at R = 75 ohm.
     - sweep bench, pout row
   * - R10
     - The EVM's envelope scaling was left open, and most OFDM samples fall below 0.5 V.
     - low
     - The clip level maps to 1.1 V and lies 6 dB above the RMS level, the table starts at 0 V, and
       the model bench prints the RMS level and the fractions of samples clipped and below 0.5 V.
     - model bench (evm stretch row; rms_v, clipped_fraction, below_0p5_fraction printed); datasheet
   * - R11
     - With an odd number of inverters, RFIN idling low before a transmission puts the switch
       gate high. With Vco near 1.8 V the cascode is on too, and the feed coil passes about 88 mA
       from VENV with no output. The first turn-off then releases that current into the drain
       node and can push the cascode past its 3.6 V limit.
     - high
     - The driver has six inverters, so a low RFIN keeps the switch off. RFIN idles low. The stress
       peaks are taken over the whole transient, from the first drive edge after an idle
       operating point, and the startup bench prints the VENV current with the drive low.
     - idle_envelope_current row of the startup bench. With the last stage fed from the fourth
       inverter (five inversions) it reads 101 mA at tt, and 0.02 mA with six. The sweep bench's
       stress rows start at the first drive edge.
   * - R12
     - A 1 us control-rail ramp injects about 1 uA through the mirror-gate capacitance, enough to
       start a constant-gm bias whose start-up device is broken, so a ramped start-up run passes
       while a slowly rising rail leaves the bias in its zero-current state.
     - medium
     - The startup bench adds a run with the control rail steady from the start and the bias
       gates held at their rails by initial conditions, and its figure is the worst of all three
       runs.
     - startup and startup_steady_rail rows. With the start-up device's gate tied to VSS, the
       ramped runs still start and the steady-rail run stays dead (1.8 V of Vco error at tt).
   * - R13
     - The coupled cascode gate changes the plan. The 1.72 pF from the switch gate to VCO puts the
       driver's edges onto the loop's output node and loads the driver, and the 1.21 pF on S adds
       charge to the switched node. The risks are a loop that loses margin with the added load, a
       Vco error from rectified ripple, and a driver whose edges or power run away.
     - medium
     - The loop bench loads VCO with the coupling capacitor to an AC-grounded gate. The driver's
       last stage was sized for 45 ps at tt with the added load, and the driver-rail power that it
       cost, 29.0 mW at tt and 36.6 mW at ff_cold on the schematic of that core (commit f705345),
       was stated in the README. The RF-averaged Vco error is judged on the whole PA.
     - loop bench (phase_margin, track_bw rows), sweep bench (vco_error row, gate edges and
       driver power printed), track bench
   * - R14
     - Drive feedthrough sets much of the main figure. At Vdd = 0 the output still carries
       -25.6 dB of full scale at -163 deg (tt, schematic), and a leak turned into phase with the
       main path could flatten the 0.5 to 1.1 V spread while the envelope below 0.5 V degrades. A
       drawn gate bus could grow the leak.
     - high
     - The sweep bench has a point at 0 V and prints the output there against A(1.1 V) and its
       phase at every corner, and the typ bench prints the spread over 0.2 to 1.1 V. No change was
       made to buy the 0.5 to 1.1 V spread with the leak. The drawn stack keeps G away from D
       (0.01 fF between them in the extraction). On the extracted core the leak stays below
       -25 dB at every corner and falls at the worst corner (ff_cold), but rises by 0.9 dB at
       ss_cold (design notes).
     - sweep bench (feedthrough_db, feedthrough_phase_deg), typ bench (pm_spread_low_deg), both on
       the extracted core
   * - R15
     - The phase below 0.5 V is not judged, although an OFDM envelope spends most of its time
       there. The phase moves 19.5 deg from 0.2 to 1.1 V at tt (schematic).
     - medium
     - The typ bench prints the spread over 0.2 to 1.1 V, the model bench prints the PM term of the
       EVM and the model's own spread over 0.2 to 1.1 V, and the datasheet states that the drive is
       gated while the envelope is at zero.
     - typ bench (pm_spread_low_deg); model bench (evm_pm_db, pm_spread_wide_deg); datasheet
   * - R16
     - Every bench fed the driver rail from an ideal source. With 1 nH and 0.5 ohm and the 38 pF of
       decoupling, the rail rings against the feed, the envelope ratio at ss_hot falls to the
       limit and the switch peak at ff_cold comes within 30 mV of it.
     - high
     - Every bench feeds VDRV and VDDH through 1 nH and 0.5 ohm. The driver's decoupling is 154 pF,
       and the README states the feed as a supply requirement of the IP.
     - every bench; sweep bench (envelope_ratio and vds_switch rows; vdrv_ripple_mv, vdrv_min_v,
       vdrv_max_v, driver_mw, total_eff_pct printed)
   * - R17
     - The output network does no filtering, so H2 at RFOUT is about -11 dBc.
     - medium
     - H2 and H3 are printed. A trap at twice the carrier waits until the whole specification is
       built, because it costs output power where the margin is least (ss_hot).
     - sweep bench (h2_dbc, h3_dbc printed)
   * - R18
     - The switch turns on hard with the 1.21 pF on S still charged to 1.0 to 1.3 V, which dumps
       about 2 mW through M1 each cycle and biases M1 for hot carriers at every turn-on.
     - medium
     - M1's Vds at the switch gate's 10 % point is printed. Removing the capacitor or halving it
       was run at tt, ss_hot and ff_cold, and both fail the phase-spread and switch-peak rows, so
       the capacitor stays (design notes). The turn-on Vds barely moves with it, because the drain
       is still high at turn-on in this sub-optimum class-E. The hot-carrier lifetime of the
       switch is not assessed.
     - sweep bench (turnon_vds_v printed; pm_spread and vds_switch rows)

The second-generation plan was reviewed after the first sign-off (R19 to R26, with R27 to R30 on
the model and its EVM), and once more before work began (R31 to R35). The power-down mode of R31,
R32 and R34 is built, with its own benches and rows.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R19
     - The kit's hv card adds 35 ohm of gate resistance to every instance, so M2 as one instance
       of 83 fingers put 35.7 ohm behind the 5 pF bypass (12 ohm at the carrier), where the drawn
       gate has about 1 ohm. Every figure signed off up to commit d8b87c6 was made that way.
     - high
     - M2 is 16 instances in the schematic, and the joined extraction is cut into the same
       instances. The gate bench fits 3.06 ohm behind VCO on the drawn stack, and the sweep agrees
       with Magic's finger-by-finger netlist within 0.10 dB, 1.4 points and 0.45 deg at tt, ss_hot
       and ff_cold (design notes). The core was retuned on that basis.
     - signoff/pa_stack.toml, cascode_gate_resistance row; every row of signoff/pa.toml
   * - R20
     - About 30 mA left the stack through 4.5 um of Metal5 at the VSS pin, over the kit's 2 mA/um,
       and the D pin had room for about 11 TopVia1 cuts.
     - high
     - D and VSS leave on TopMetal1 along their whole straps with 160 and 70 TopVia1 cuts, and the
       pins are as wide as the straps. The design notes tabulate every strap against the kit's
       density at the worst corner's current.
     - layout/pa_stack.tcl; design notes strap table from the sweep's envelope current
   * - R21
     - M2's gate bars were bare Metal2 fed from one end, about 12.6 ohm from the far finger, and
       XCC landed on a bypass plate.
     - medium
     - Both bars are strapped on Metal3 with Via2 at every finger and joined at both ends; the left
       end is fed over TopMetal2 from the spine. The bypass and XCC sit on one TopMetal1 spine that
       reaches the gate through 34 TopVia1 cuts at the right column (18 at the left). Drawn gate
       about 0.8 ohm by hand calculation.
     - cascode_gate_resistance row; design notes (drawn gate)
   * - R22
     - Magic's pre_layout=0 dropped a quarter of M1's gate-drain capacitance in the joined
       extraction.
     - medium
     - Joined devices carry pre_layout=1. The gate bench prints the node capacitance at G and the
       cascode gate's capacitance beside the schematic's.
     - gate bench (switch_node_cap_ff, cascode_gate_cap_ff)
   * - R23
     - The stage was not class E: the drain was still near 1.9 V at turn-on, and efficiency was
       capped near 40 %.
     - medium
     - Retuned on the drawn gate: M1 600 um, XCS2 0.60 pF, the last two driver stages at half
       width. Drain efficiency is now 31 to 45 % over the corners on the extracted core.
     - sweep bench (drain efficiency rows, turnon_vds_v printed)
   * - R24
     - The driver rail drew three times the output (27.8 mW at tt on the extracted core of commit
       f705345, signoff run at commit 5f8a2b2).
     - medium
     - Smaller switch and chain; the driver rail draws 19.9 mW at tt, and the efficiency over all
       rails is 21.6 % at tt on the extracted core (CI run at commit dcc8cdc).
     - sweep bench (driver_mw, total_eff_pct printed)
   * - R25
     - H2 was -7.5 to -8.3 dBc with the drawn gate, and nothing filtered the output.
     - high
     - A 2f0 tank across L0 and a trap from RFOUT between H2 and H3; H2 and H3 at most -30 dBc are
       project rows on a one-point bench, and a trap capacitor planted at twice its value fails
       the H3 row.
     - harm bench, h2 and h3 rows, trap_cap_doubled fault
   * - R26
     - Cutting the leak at Vdd = 0 alone makes the EVM worse, because the amplitude bends with an
       offset at low Vdd.
     - medium
     - Leak and low-envelope changes were judged by the AM error against a line through zero,
       which the sweep now prints, and by the model's EVM. XCC was kept at 1.72 pF for that reason.
     - sweep bench (am_error_zero_pct printed); model bench
   * - R27
     - The EVM was not the measurement of IEEE 802.11a (section 17.3.9.7). One complex gain was
       fitted to the known symbols, where the standard's receiver estimates each carrier's channel
       from the long training symbols, which pass through the PA, tracks the phase on the pilots and
       decides the nearest point. Through the signed-off tables that receiver read 1.3 to 1.8 dB
       worse than the printed figure.
     - high
     - tools/pa_evm.py builds 20 frames of the short and long training symbols and 16 data symbols
       and measures them with the standard's receiver, in 16-QAM or 64-QAM. model.evm_db, which
       the stretch row judges, is that figure, and the known-data fit is printed beside it as
       evm_fit_db. The AM, PM, delay and clip terms use the same receiver.
     - model bench (evm_db, evm_fit_db and the terms); tests/test_evm.py (ideal PA, fixed gain
       and rotation, per-carrier channel, pilot tracking, decisions, refused frames)
   * - R28
     - The model delayed the envelope path and gave the drive phase none, although the output
       phase follows a drive-phase step some 300 to 500 ps later, so it overstated the misalignment
       of the paths and got its sign wrong on the fast step down.
     - medium
     - The model bench steps the drive phase forward and back by 30 deg at Vdd = 0.5 and 1.0 V and
       measures the phase-path delay. The table carries both delays and the model delays each path
       by its own. The datasheet states the misalignment on each step.
     - model bench (phase_delay_ps, misalignment_up_ps, misalignment_down_ps); tests of the model,
       the phase track and the bench
   * - R29
     - The model was said not to run in Verilator, but only its reader failed: Verilator's $sscanf
       returns -1 where Icarus returns the fields read.
     - medium
     - The reader clears its words and counts those filled, and checks number forms by character
       in Verilator. The model bench runs the model in Verilator, and .ci/run requires Verilator 5.
     - tests/test_model.py, every test in both simulators and one 128,000-sample stream compared
       byte for byte
   * - R30
     - The stated cause of the AM term was wrong. The bend and the floor below 0.3 V move it by 0.1
       to 0.3 dB, while the offset of the amplitude's straight part (zero at 0.07 to 0.14 V) sets
       it, and the recorded attempts had aimed at the floor.
     - medium
     - The design notes, the datasheet and the pending row give the offset as the cause. Three
       attempts on the offset (a smaller cascode gate bypass, and the cascode at 1080 and 1330 um)
       were judged by every row and the standard EVM. None was adopted, because each broke the
       feedthrough budget at ff_cold and none reached -25 dB at ss_hot. The EVM behind the best
       affine map of the envelope is printed beside the plain figure.
     - sweep bench (am_error_zero_pct printed); model bench (evm_db, evm_affine_db,
       affine_offset_v); design notes, Offset of the amplitude
   * - R33
     - A single Q-10 trap loses about 7 dB of notch when cap_cmim moves +-10 %.
     - high
     - The trap sits between H2 and H3 and the tank below 2f0, so neither harmonic rests on a narrow
       notch. With the coils at +-5 % the worst figures were -31.8 dBc of H2 and -34.5 dBc of H3 on
       the schematic, and -32.0 and -31.6 dBc on the extracted core (commit 6094057), and -31.6 dBc
       at the corner crossings of the final core (commit dcc8cdc, design notes).
     - h2 and h3 rows at five corners; coil tolerance runs outside CI
   * - R34
     - Eight or more M2 instances, the filter's fault and new benches would take CI past 30 min.
     - high
     - Every envelope point stops at 32 ns instead of 44 ns (same figures within 0.001 dB), the
       harmonic rows and their fault use a one-point bench, and the README keeps the CPU time of
       each bench and the CI time of a clean clone.
     - README, CI time
   * - R35
     - Eight instances give about 4.8 ohm against a drawn gate near 1 ohm, outside a factor of two.
     - medium
     - An absolute limit of 5 ohm on the fitted gate resistance, and the finger-by-finger
       comparison at tt, ss_hot and ff_cold; M1 stays one instance.
     - cascode_gate_resistance row; design notes

The second-generation core was reviewed once it met every row at five corners on the extracted
stack and control circuit (R36 to R41). The reviewer read the netlists, benches and documents, ran
copies at single corners and a load-mismatch sweep at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R36
     - pa_stack's on-resistance row (at most 15 ohm) rested on a 75 ohm drain load, while the
       filtered network presents 26.8 + j21.5 ohm at tt (44 ohm in parallel); the envelope ratio
       at ss_hot crosses its limit near 12.8 ohm of stack.
     - medium
     - The row is at most 12 ohm, and its text gives the drain load that the drainload deck (the
       network without the devices) prints: 26.3 + j21.6 ohm at tt, 40.3 ohm in parallel at ss_hot
       and 48.5 ohm at ff_cold.
     - pa_stack's stack_resistance row; make drainload
   * - R37
     - The IP took 136,800 um2 of MIM, 78 % of the kit's recommended total per chip (MIM.gR),
       102,400 um2 of it in the VDRV bank.
     - high
     - The VDRV bank is 16 sg13_hv_nmos units (17,280 um2 of gate, 73 pF at the carrier at
       ss_hot), and the IP's MIM is 34,369 um2, 19.7 % of MIM.gR. A damped bank was tried and
       raised the ripple. The card's 35 ohm per unit overstates the bank's series resistance, which
       stands in signoff/pending with the ripple it costs.
     - circuit test on the MIM total; make mim; sweep bench (vdrv_ripple_mv, envelope ratio);
       powerdown_vdrv row
   * - R38
     - The summer's model fault reran the whole model bench at five corners, and the drawn rest
       and the power-down benches would take CI past 30 min.
     - medium
     - The fault is aimed at the backoff bench, the model's efficiency ratio from a two-point
       table (0.5 and 1.1 V), the same figure as the model bench's. The power-down fault is aimed
       at a current row. The README's CPU table was measured again on a clean clone.
     - backoff_efficiency row; README, CI time
   * - R39
     - At VSWR 3:1 (ff_cold, Vdd = 1.1 V) VENV drew up to 44.4 mA, over the density of M1's
       source stubs (0.81 mA against 0.6 mA) and near that of the VSS TopMetal1 strap.
     - low
     - make vswr runs the mismatch at eight phases; M1 is 120 fingers of 5 um fed from both ends
       (0.39 mA a stub) and the VSS strap is 8.9 um wide; the design notes' strap table is at
       44.1 mA and the datasheet has a ruggedness section.
     - make vswr; pa_stack SIGNOFF PASS; design notes strap table
   * - R40
     - The datasheet let VDDH and VENV come up in either order, and also asked for VDDH whenever
       VENV is above 0.3 V.
     - low
     - One rule: VDDH before VENV, with VDRV and EN in either order. Both ramped runs of the
       startup bench follow it, the second starting from power-down.
     - startup bench; datasheet sequencing
   * - R41
     - The stage still turns on with the drain high: the printed turn-on Vds is 0.82 to 1.01 V
       over the corners, and the duty or the feed coil alone moves drain efficiency by at most 2
       points.
     - medium
     - No circuit change now; the design notes give the turn-on Vds per corner, and zero-voltage
       switching is left to a later generation, with the stack, shunt capacitance and load phase
       retuned together.
     - sweep bench (turnon_vds_v printed); design notes, Hard-switched turn-on
