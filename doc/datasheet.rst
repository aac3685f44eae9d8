diptrack-pa datasheet
=====================

2.6 GHz auto-biased cascode class-E power amplifier for a polar (EER) transmitter, IHP SG13G2.

Description
-----------

diptrack-pa is transistor-level hard IP. A constant-envelope 2.6 GHz drive switches an sg13_lv
device under an sg13_hv cascode, and the envelope arrives as the supply VENV (Vdd, 0 to 1.1 V). An
auto-bias control circuit holds the cascode gate at Vco = Vdd + Vc/2 with Vc = 1.4 V, so the output
amplitude follows Vdd and its phase stays nearly constant from 0.5 to 1.1 V. The technique is that
of "A Design of 2.6 GHz Auto-Biasing Cascode Class-E PA with Vdd/AM and Vdd/PM Compensations in EER
System" (sections II and III). The IP delivers 9.2 to 11.3 dBm into 50 ohm at Vdd = 1.1 V over the
five corners, with 31 to 46 % drain efficiency and 18 to 26 % over all three rails, holds H2 and H3
at -33.8 dBc or lower with its output filter, and draws at most 2 uA from any rail with EN low at
the five corners (extracted core, make corners at commit 0d6f3f2); the driver rail leaks more with
VDRV at 1.32 V on fast transistors at 85 C, which the powerdown bench does not cover.

The figures that were signed off up to commit d8b87c6 were made with the cascode modelled as one
instance, which the kit's hv card gives 35 ohm of gate resistance. The drawn gate has about 1 ohm.
Every table here comes from the second-generation core, in which the cascode is 16 instances
(about 3 ohm) and the core was retuned on that basis.

The IP consists of five blocks: the driver of a NAND and five inverters (pa_driver), the switch and cascode stack
(pa_stack), the control circuit (pa_autobias), the capacitor network with the filter's capacitors
(pa_loadnet) and the three coils (pa_outnet). The stack and the control circuit form the drawn core. The coils have a Q of 10 at
2.6 GHz and stay outside it. A real-number model of the whole PA (model/pa_model.sv) is delivered
with it.

Pins
----

.. csv-table::
   :header-rows: 1

   pin, type, description
   RFIN, input, "2.6 GHz drive from 0 to VDRV, from 50 ohm, idles low"
   RFOUT, output, RF output into a 50 ohm load
   VENV, supply, "envelope supply Vdd, 0 to 1.1 V, carries 40 pF of on-chip decoupling"
   VC, input, "1.4 V reference of the control law, from 50 ohm"
   VDDH, supply, "control rail, 3.0 to 3.6 V"
   VDRV, supply, "driver rail, 1.08 to 1.32 V"
   EN, input, "0 or VDRV, high for active, low for power-down, from a logic output"
   VSS, ground, common ground of every block

Supplies and feed
-----------------

The IP is designed for the feeds below, and every bench feeds the rails this way. The driver rail's
on-chip decoupling, 16 sg13_hv_nmos units of 17,280 um2 of gate in all, gives 73 pF at the carrier
at ss_hot (81 pF at ff_cold) and leaks 38 nA at ss_hot, 82 nA at ff_cold and 1.9 uA with the
driver at ff_hot (`make decap`). It is sized for the VDRV feed, and a feed with more inductance
needs its own check on the sweep bench. The ripple that the benches print on VDRV is overstated,
because the kit's card puts 35 ohm of gate resistance in every decoupling unit, 2.1 ohm in series
with the bank, where the drawn array has about 0.06 ohm by estimate.

.. csv-table::
   :header-rows: 1

   pin, range, required feed
   VENV, 0 to 1.1 V, at most 1 ohm from the envelope source
   VDRV, 1.08 to 1.32 V, 1 nH and 0.5 ohm in series (bond wire and pad)
   VDDH, 3.0 to 3.6 V, 1 nH and 0.5 ohm in series (bond wire and pad)
   VC, 1.4 V, 50 ohm
   RFIN, 0 to VDRV, 50 ohm

Operating conditions
--------------------

.. csv-table::
   :header-rows: 1

   condition, value
   carrier, "2.6 GHz, switch-gate duty near 56 %"
   load, 50 ohm at RFOUT
   envelope supply, 0 to 1.1 V
   temperature, -20 to 85 C
   process corners judged, "tt (1.2 V, 3.3 V, 27 C), ss_cold and ss_hot (1.08 V, 3.0 V, -20 and 85 C, wcs passives), ff_cold (1.32 V, 3.6 V, -20 C, bcs passives), ff_hot (1.08 V, 3.0 V, 85 C, bcs passives)"

Sequencing
----------

VDDH must come up before VENV, and VENV may rise only once VDDH is within its range, since the
cascode gate is driven from it. VDRV and EN may come up in either order, before or after VDDH.
With VDDH up and VDRV absent the level shift rests in power-down, and a weak pull-down on its
enable node sets that state. The startup bench follows this order in both ramped runs: run a ramps
VDDH, then VENV, with EN high; run b ramps VDDH and then VENV with EN low and raises EN at 2.2 us,
a start-up from power-down. Run c releases the bias from its zero-current state with both rails
steady. 2 us after the last event Vco is within 2.6 mV of Vdd + Vc/2 at every corner
(startup bench, extracted core, make corners at commit 0d6f3f2). The removal of the rails was not simulated.

With EN high, RFIN must be held low while the rails come up and whenever the envelope is at zero.
The driver has an even number of inversions, so a low RFIN keeps the switch off, and VENV then
draws 0.018 to 0.022 mA. With EN low the switch stays off whatever RFIN does. With the drive running at
Vdd = 0 the output still carries the drive feedthrough, 24.7 to 28.3 dB below the full-scale amplitude
and far from its phase, and from 0.2 to 1.1 V the phase moves by 11.5 to 19.9 degrees, most of it below
0.5 V (model bench). The transmitter therefore gates the drive, or lowers EN, while the envelope is
at zero. The benches hold VDRV steady from the start; a ramped VDRV was not simulated.

Power-down
----------

With EN low the control circuit's bias and op-amp draw no current (pgate and pbias pulled to VDDH,
ngate to VSS), switches open the summer's VC leg (100 um hv NMOS) and the feedback divider (60 um),
the start-up pull-up is cut and its node held low, an hv NMOS holds VCO at VSS so that the cascode
is off, and the driver's first stage, a NAND of RFIN and EN, holds the switch off whatever RFIN
does. EN is shifted to VDDH by two cross-coupled hv PMOS over hv NMOS driven through an sg13_lv
inverter on VDRV. Because VCO is parked at VSS, at wake-up it rises from below and S stays below
VCO - Vth while the drive runs, so M1 is not overstressed.

.. csv-table::
   :header-rows: 1

   figure, limit, tt, ss_cold, ss_hot, ff_cold, ff_hot
   "VDDH current, EN low (uA)", 10, 0.015, 0.001, 0.015, 0.009, 0.011
   "VDRV current, EN low (uA)", 10, 0.054, 0.019, 0.060, 0.093, 1.978
   "VC current, EN low (uA)", 10, 0.0005, 0.0002, 0.0003, 0.0005, 0.0005
   "VENV current, EN low (uA)", 10, 0.092, 0.002, 0.092, 0.037, 0.059
   wake-up at Vdd = 0.3 V (ns), 1000, 77, 100, 95, 63, 71
   wake-up at Vdd = 1.1 V (ns), 1000, 81, 105, 97, 67, 74
   switch peak Vds across EN edges (V), 1.5, 1.014, 0.951, 1.019, 1.049, 1.088
   cascode peak Vds across EN edges (V), 3.6, 1.95, 1.82, 1.54, 2.26, 1.83
   cascode peak Vgd across EN edges (V), 3.6, 1.70, 1.66, 1.62, 1.72, 1.66

The table is from `make corners` on a clean clone of commit 0d6f3f2 (extracted core:
pa_stack and pa_autobias from their layouts, the rest from the schematic); the currents are the
largest magnitude over VENV of 0, 0.5 and 1.1 V. VDRV's 1.98 uA at ff_hot is the driver chain's
leakage; the decoupling units leak 38 to 82 nA at ss_hot and ff_cold (decap bench).

The currents are means over 40 carrier cycles with RFIN toggling, after VENV has settled at each of
0, 0.5 and 1.1 V, from a transient (powerdown bench). The wake-up is timed from EN's mid-level to Vco
staying within 30 mV of Vdd + Vc/2 with the drive held low (wakeup bench). The EN-edge bench runs
the drive at Vdd = 1.1 V through an EN fall and, 200 ns later, an EN rise, and takes the device
peaks over the 200 ns after each edge. The 5 pF bypass and the 1.72 pF coupling capacitor are
charged by the second stage at wake-up; the constant-gm bias's start-up sets the rest.

Results
-------

Every row of the specification and every project row is met at every corner on the extracted core.
The EVM stretch row is missed at every corner. The output at Vdd = 0 is -24.7 dB of A(1.1 V) at
ff_cold, 0.3 dB over the plan's budget of -25 dB, which no row judges (Unmet and pending).

The extracted figures come from `make corners` on a clean clone of commit 0d6f3f2, which runs every
bench of signoff/pa.toml at every corner, with 30 mismatch samples at each, as one `signoff sim`
each; pa_stack and pa_autobias are simulated from their extracted layouts (capacitance only,
fingers joined into the schematic's instances by tools/merge_fingers.py) and the driver, the
capacitor network and the coils from their schematics. The model rows are made by the model bench
of those runs from whole-PA transients on the same extracted core. The tables are written by
tools/results_table.py --rst from those runs' folders.

Extracted core and model:

.. csv-table::
   :header-rows: 1

   row, limit, tt, ss_cold, ss_hot, ff_cold, ff_hot
   output power at 1.1 V (dBm), >= 8, 10.69, 10.83, 9.21, 11.33, 9.77
   drain efficiency at 1.1 V (%), >= 20, 39.2, 42.3, 30.6, 46.3, 33.4
   "drain efficiency at 0.5 V (%), stretch", >= 15, 31.5, 32.5, 21.5, 40.3, 25.8
   switch peak Vds (V), <= 1.5, 1.179, 1.185, 1.171, 1.188, 1.164
   cascode peak Vds (V), <= 3.6, 1.93, 1.77, 1.46, 2.10, 1.68
   cascode peak Vgd (V), <= 3.6, 1.71, 1.70, 1.65, 1.73, 1.65
   "phase spread, 0.5 to 1.1 V (deg)", <= 8, 2.75, 1.59, 2.95, 4.71, 4.79
   AM error from best line (% of full scale), <= 5, 0.19, 0.25, 0.29, 0.14, 0.28
   envelope ratio A(0.5 V)/A(1.1 V), 0.35 to 0.60, 0.398, 0.380, 0.363, 0.424, 0.401
   "phase spread, fine sweep (deg)", <= 8, 2.75, , , ,
   "Vco error, 0.3 to 1.1 V (mV)", <= 30, 2.11, 1.91, 2.15, 2.29, 3.00
   "tracking bandwidth at Vdd 0.3, 0.7 and 1.1 V (MHz)", >= 30, 66.4, 56.9, 51.9, 84.6, 75.2
   phase margin (deg), >= 55, 66.2, 69.4, 68.9, 62.6, 61.8
   Vco error after start-up (mV), <= 30, 1.89, 1.66, 1.91, 2.07, 2.59
   control-rail current (mA), <= 3, 1.47, 1.13, 1.45, 1.53, 1.85
   "Vco error from a steady rail (mV), project row", <= 30, 1.89, 1.66, 1.91, 2.07, 2.59
   "VENV current, drive idle (mA), project row", <= 1, 0.020, 0.018, 0.018, 0.022, 0.021
   "model phase against transistors, 0.55 to 1.05 V (deg)", <= 1.5, 0.07, 0.04, 0.06, 0.07, 0.08
   "model efficiency at 0.5 V over that at 1.1 V, project row", >= 0.6, 0.808, 0.773, 0.707, 0.873, 0.775
   "EVM through the model, receiver of IEEE 802.11a (dB), stretch", <= -25, -22.6, -20.0, -19.0, -23.4, -21.9
   "H2 at 1.1 V, one-point bench (dBc), project row", <= -30, -35.2, -34.4, -33.8, -40.4, -37.6
   "H3 at 1.1 V, one-point bench (dBc), project row", <= -30, -44.0, -39.8, -40.2, -47.2, -45.9
   "efficiency ratio of a two-point table, project row", >= 0.6, 0.808, 0.773, 0.707, 0.873, 0.775
   "VDDH current, EN low (uA), project row", <= 10, 0.015, 0.001, 0.015, 0.009, 0.011
   "VDRV current, EN low (uA), project row", <= 10, 0.054, 0.019, 0.060, 0.093, 1.978
   "VC current, EN low (uA), project row", <= 10, 0.0005, 0.0002, 0.0003, 0.0005, 0.0005
   "VENV current, EN low (uA), project row", <= 10, 0.092, 0.002, 0.092, 0.037, 0.059
   "wake-up to Vco within 30 mV (ns), project row", <= 1000, 81, 105, 97, 67, 74
   "switch peak Vds across EN edges (V), project row", <= 1.5, 1.014, 0.951, 1.019, 1.049, 1.088
   "cascode peak Vds across EN edges (V), project row", <= 3.6, 1.95, 1.82, 1.54, 2.26, 1.83
   "cascode peak Vgd across EN edges (V), project row", <= 3.6, 1.70, 1.66, 1.62, 1.72, 1.66

The loop bench takes the tracking bandwidth at Vdd = 0.3, 0.7 and 1.1 V alone; it is lower at
Vdd = 0, which the loop bench does not measure.

Schematic, from `signoff sim signoff/pa.toml BENCH --schematic` on the circuits of commit 0d6f3f2
(the harm bench at every corner and the sweep bench at three; the other benches were not run on
the schematic at this commit):

.. csv-table::
   :header-rows: 1

   figure, tt, ss_cold, ss_hot, ff_cold, ff_hot
   "H2 at 1.1 V, harm bench (dBc)", -34.6, -33.5, -33.2, -39.7, -37.1
   "H3 at 1.1 V, harm bench (dBc)", -36.2, -30.7, -32.9, -36.8, -40.3
   "output power at 1.1 V, harm bench (dBm)", 10.74, 10.84, 9.22, 11.38, 9.81
   "drain efficiency at 1.1 V, harm bench (%)", 38.7, 41.0, 30.2, 45.1, 33.2
   "envelope ratio, sweep bench", 0.398, , 0.365, 0.423,
   "phase spread, 0.5 to 1.1 V, sweep bench (deg)", 3.57, , 3.73, 5.76,
   "Vco error, sweep bench (mV)", 2.00, , 2.11, 2.12,
   "output at Vdd = 0, sweep bench (dB)", -26.9, , -28.4, -25.1,

Output filter
-------------

A tank of L0 and CP in the series arm resonates at 4.97 GHz and blocks H2 from the drain, and a trap
of L2 and C2 from RFOUT to VSS resonates at 6.76 GHz, between H2 and H3 (README, Output filter). The
rows h2 and h3 of signoff/pa.toml hold both at -30 dBc or below at Vdd = 1.1 V on the harm bench,
which runs the sweep bench's 1.1 V point alone. On the extracted core H2 is -33.8 to -40.4 dBc and
H3 -39.8 to -47.2 dBc (Results), the schematic gives H3 of -30.7 dBc at ss_cold, and at the four
corner crossings (commit dcc8cdc) with every coil at -5 and +5 % the extracted core stays at -31.6
dBc or lower (README, Outside CI). The design notes hold the figures of commit 6094057, before the
retune of the switch and the driver, with the coils' tolerance at each corner.

Area
----

The drawn core is 17,152 um2, and neither the GDS nor any extraction is delivered. The driver, the
capacitor network and the coils are not drawn. From its schematic the driver's decoupling takes
17,280 um2 of hv NMOS gate, and the capacitor network 28,668 um2 of MIM plates; the three coils
are external to the core. These figures are summed from the device sizes, not a layout.

The IP holds 34,369 um2 of MIM (cap_cmim plates), 19.7 % of the 174,800 um2 that the kit's
recommended rule MIM.gR allows a whole chip, and within the quarter of it (43,700 um2) that the IP
allows itself. `make mim` (tools/mim_area.py) counts it as the sum of w times l of every cap_cmim
instance in circuits/: 28,668 um2 in pa_loadnet (26,634 um2 of it the VENV decoupling), 4,860 um2
in pa_stack and 841 um2 in pa_autobias, the last two matched to the layouts by LVS. The sign-off's
DRC does not run recommended rules, so a circuit test holds the total to the quarter.

.. csv-table::
   :header-rows: 1

   cell, area, size, wiring capacitance
   pa_stack, 9720 um2, 140.1 by 69.4 um, 792 fF
   pa_autobias, 7432 um2, 85.8 by 86.6 um, 865 fF

.. image:: pa_stack_layout.png

.. image:: pa_autobias_layout.png

The layout pictures are made by `$PYTHON_EXE tools/layout_png.py build/layout/CELL.gds CELL
doc/CELL_layout.png` from the GDS of `make layout`.

The stack's straps, vias and finger stubs are sized for 44.1 mA of envelope-supply current, the
most that VENV drew into a 3:1 VSWR at ff_cold on the core before the MOS decoupling (vswr bench,
extracted core), against the kit's densities for 11 years at 105 C (SG13G2 Process Specification,
section 2.15). The closest are the generated Metal2 stubs of M2, about 0.55 mA against 0.6 mA by
estimate. The design notes tabulate every strap (Straps and current density).

Ruggedness
----------

At a load VSWR of 3:1 at every phase, with Vdd at its full 1.1 V, every device stays within its
stress limits at ff_cold. The vswr bench (benches/vswr.sp, `make vswr`) drives the whole PA as the
sweep bench does at its 1.1 V point and loads RFOUT with a lossless 50 ohm line that ends in 150
ohm. The line's length sets the angle of the reflection coefficient at the carrier to 0, 45, ...,
315 deg, and the bench checks each load from the fundamentals of the voltage and current at RFOUT.
The line presents other loads at the harmonics. Each phase is one 32 ns run, and the current and
output power are measured over its last 10 cycles. The stress peaks are taken over the whole run, as
the stress rows take them.

The table is from `make vswr` at ff_cold on a clean clone of commit 53d212d, the extracted core
(pa_stack and pa_autobias from their layouts, the rest from the schematic).

.. csv-table::
   :header-rows: 1

   reflection angle (deg), load at the carrier (ohm), VENV current (mA), output power (dBm), switch peak Vds (V), cascode peak Vds (V), cascode peak Vgd (V)
   0, 150, 18.4, 8.22, 1.188, 2.52, 1.79
   45, 69.1 + j65.1, 19.1, 9.01, 1.188, 2.54, 1.77
   90, 30.0 + j40.0, 24.8, 10.56, 1.188, 2.48, 1.74
   135, 19.2 + j18.1, 37.5, 12.16, 1.187, 2.13, 1.71
   180, 16.7, 42.2, 12.17, 1.188, 1.96, 1.71
   225, 19.2 - j18.1, 35.6, 10.71, 1.188, 2.01, 1.71
   270, 30.0 - j40.0, 27.5, 9.17, 1.188, 2.35, 1.76
   315, 69.1 - j65.1, 22.0, 8.30, 1.188, 2.62, 1.84

Every peak stays within the stress rows' limits (switch Vds 1.5 V, cascode Vds and Vgd 3.6 V). The
worst are 2.62 V and 1.84 V on the cascode at 315 deg. The switch's peak is set in the first carrier
cycle, before the reflection returns, and over the measured cycles it is 0.99 to 1.14 V. The largest
current is 42.2 mA into 16.7 ohm. The stack's straps are sized for 44.1 mA, the same bench's figure
on the core before the MOS decoupling and the power-down devices, in which the driver rail held 154
pF of MIM (Area). Other corners and mismatches above 3:1 were not simulated.

Power and efficiency over all rails
-----------------------------------

At Vdd = 1.1 V on the extracted core (sweep bench, `make corners` at commit 0d6f3f2). The VENV power
is the output power over the drain efficiency. The driver rail draws about two thirds of the VENV
power, so the efficiency over all three rails is a little over half the drain efficiency.

.. csv-table::
   :header-rows: 1

   figure, tt, ss_cold, ss_hot, ff_cold, ff_hot
   output power (mW), 11.7, 12.1, 8.3, 13.6, 9.5
   VENV power (mW), 29.9, 28.6, 27.3, 29.3, 28.4
   VDRV power (mW), 20.4, 15.4, 15.1, 25.0, 16.7
   VDDH power (mW), 4.8, 3.3, 4.3, 5.5, 5.5
   efficiency over all rails (%), 21.3, 25.5, 17.8, 22.7, 18.8

EVM
---

The EVM is taken through the model with the table of each corner (model bench) by tools/pa_evm.py.
The signal is that of IEEE 802.11a (section 17.3.3): 20 frames, each of ten short training symbols,
the two long training symbols behind their double guard interval and 16 data symbols, with 64-point
symbols at 20 MHz, 52 used carriers (48 data carriers and 4 BPSK pilots with the standard's pilot
polarity), a 16-sample cyclic prefix, random data from seed 1, eight-fold oversampled (6.25 ns a
sample, 256,000 samples). Its envelope is clipped 6 dB above its RMS level, and the clip level maps
to Vdd = 1.1 V, so the RMS level is 0.551 V. 1.48 % of the samples are clipped and 52.3 % lie below
0.5 V. The phase of the signal drives the switch.

The receiver is that of section 17.3.9.7. The channel of each used carrier is the average of the two
long training symbols of its frame, which pass through the PA like the data. In each data symbol the
common phase of the pilots is turned back, the carriers are divided by the channel, and each data
carrier is decided to its nearest constellation point. The EVM is the RMS error to the decided
points over every data carrier, symbol and frame against the constellation's average power, pooled
over the frames. The frame timing is known and the model has no frequency offset, so the receiver
searches for neither. The known-data fit of one complex gain, the EVM that the earlier model bench
printed, is given beside it.

Each term is the model run with that impairment alone, from a table that keeps the measured
amplitude (AM), the measured phase (PM) or the measured delays of both paths (delay) and makes the
rest ideal (a straight amplitude line through zero, a flat phase, no delay). Every term includes
the clipping. The terms therefore do not add up to the whole figure. The figures below come from
the model bench of `make corners` at commit 0d6f3f2 (16-QAM) and from `tools/pa_evm.py --modulation
64qam` in Icarus on the same run's tables (64-QAM), extracted core.

16-QAM:

.. csv-table::
   :header-rows: 1

   figure (dB), tt, ss_cold, ss_hot, ff_cold, ff_hot
   "EVM, receiver of IEEE 802.11a, stretch row at most -25", -22.6, -20.0, -19.0, -23.4, -21.9
   known-data fit of one gain, -23.8, -21.0, -20.3, -24.6, -23.2
   AM term, -24.4, -20.5, -19.7, -29.0, -25.1
   PM term, -25.1, -26.6, -25.0, -23.5, -23.2
   delay term, -29.3, -27.9, -27.9, -29.6, -29.5
   clipping alone, -29.6, -29.6, -29.6, -29.6, -29.6
   behind a static predistortion from the table, -29.3, -27.8, -27.9, -29.5, -29.5
   behind the best affine map of the envelope, -27.0, -27.4, -26.8, -24.5, -25.1
   offset V0 of that map (V), 0.081, 0.117, 0.130, 0.036, 0.081

64-QAM:

.. csv-table::
   :header-rows: 1

   figure (dB), tt, ss_cold, ss_hot, ff_cold, ff_hot
   "EVM, receiver of IEEE 802.11a", -22.7, -20.2, -19.4, -23.5, -22.0
   known-data fit of one gain, -23.9, -21.0, -20.3, -24.7, -23.3
   AM term, -24.4, -20.7, -20.0, -29.2, -25.1
   PM term, -25.3, -26.9, -25.2, -23.7, -23.4
   delay term, -29.7, -28.2, -28.2, -29.9, -29.9
   clipping alone, -29.9, -29.9, -29.9, -29.9, -29.9
   behind a static predistortion from the table, -29.6, -28.1, -28.2, -29.9, -29.9
   behind the best affine map of the envelope, -27.2, -27.7, -27.1, -24.6, -25.3
   offset V0 of that map (V), 0.081, 0.117, 0.131, 0.036, 0.081

The AM term is the largest at tt, ss_cold and ss_hot and the PM term at ff_cold and ff_hot. The AM
term follows the offset of the amplitude's straight part, which the AM error against a line through
zero shows (2.2 to 6.8 % of full scale, design notes, Design prints), and not the bend below 0.3 V:
behind the best affine map of the envelope onto Vdd, Vdd = V0 + (1.1 V - V0) m/clip for the envelope
magnitude m, clipped at 1.1 V, the figure reaches -24.5 to -27.4 dB. V0 is found by a golden-section
search of six model runs over 0 to 0.4 V. That map and the static predistortion belong to the
transmitter, and the stretch row judges the plain proportional map. The three attempts on the offset
in the circuit are recorded in the design notes.

Against the limits of IEEE 802.11a (section 17.3.9.6.3) the plain figure meets the 16-QAM rates at
every corner, the 36 Mbit/s rate by 0.01 dB at ss_hot, and misses the 64-QAM rates at their worst
corner:

.. csv-table::
   :header-rows: 1

   modulation, data rate (Mbit/s), limit of IEEE 802.11a (dB), "this IP, worst corner (dB)"
   "16-QAM, rate 1/2", 24, -16, -19.01 (ss_hot)
   "16-QAM, rate 3/4", 36, -19, -19.01 (ss_hot)
   "64-QAM, rate 2/3", 48, -22, -19.4 (ss_hot)
   "64-QAM, rate 3/4", 54, -25, -19.4 (ss_hot)

The reference paper ("A Design of 2.6 GHz Auto-Biasing Cascode Class-E PA with Vdd/AM and Vdd/PM
Compensations in EER System", Table I) reports -19.2 dB for 16-QAM and -25.1 dB for 64-QAM after
compensation, from a system co-simulation of its own PA with a 2.8 ns path delay. Its measurement
and clip level are not stated, so the figures are not directly comparable.

The two paths of the PA have their own delays, which the transmitter must align. The envelope-path
delay is that of the output amplitude behind the VENV pin for a VENV step from 0.5 to 1.0 V and back
(0.5 ns edges). The phase-path delay is that of the output phase behind the drive's phase for a
30 deg advance and retard of the drive at Vdd = 0.5 and 1.0 V. A positive difference means the
amplitude lags the phase. Model bench of the same run, extracted core:

.. csv-table::
   :header-rows: 1

   figure (ps), tt, ss_cold, ss_hot, ff_cold, ff_hot
   "envelope path, VENV step up", 1585, 3068, 3119, 739, 1044
   "envelope path, VENV step down", 475, 1128, 1031, 194, 171
   "phase path, mean of four drive-phase steps", 441, 446, 439, 385, 434
   "amplitude behind phase, step up", 1144, 2622, 2680, 354, 610
   "amplitude behind phase, step down", 34, 682, 593, -191, -263
   amplitude behind phase in the model (mean), 589, 1652, 1636, 82, 173

The step up waits for the control loop to raise the cascode gate, so the amplitude lags the phase
on every step up. On a step down the drain supply limits the amplitude at once, and at ff_cold and
ff_hot the amplitude then leads the phase. The phase-path delay is measured over one-cycle windows
and holds to about 40 ps (design notes).

`make evm` runs the same measurement on the tt table of `make model`, in 16-QAM and 64-QAM (Icarus
by default); the design notes hold one printout.

Mismatch
--------

The Vco error of the track bench over 30 fixed-seed mismatch samples on the extracted core, from
`make corners` at commit 0d6f3f2: the worst is 7.75 mV at tt (sample 26), against 30 mV, and 7.27
to 8.76 mV at the other corners (README, Mismatch).

Behavioural model
-----------------

model/pa_model.sv models the whole PA for system simulation. It reads a table of the output
amplitude A, its phase P against the drive and the envelope-supply current I at each Vdd from the
file that +table=FILE names, and evaluates

    e(t) = venv(t - De), clamped to the table's range

    rf_amp = A(e), rf_phase = drive_phase(t - Dp) + P(e), supply_current = I(e)

with linear interpolation between the table's points, while the model is awake. It falls asleep
at EN's fall and wakes Tw after EN's last rise; asleep, rf_amp is 0, supply_current is the VENV
current with EN low and standby_current the sum of the VDDH, VDRV and VC currents with EN low. De is the delay of the envelope path and Dp
that of the drive-phase path. Every change of venv and of drive_phase reaches the model after its
own delay, in order.

.. csv-table::
   :header-rows: 1

   port, direction, unit
   venv, in, V
   drive_phase, in, deg
   en, in, "EN, high for active"
   rf_amp, out, V peak at RFOUT into 50 ohm
   rf_phase, out, deg
   supply_current, out, "A, from the envelope supply"
   standby_current, out, "A, from VDDH, VDRV and VC together while asleep, 0 while awake"

The model bench writes a table at each corner from whole-PA transients on the extracted core, on
a grid from 0 to 1.1 V in 0.1 V steps, with both measured delays, the wake-up time Tw of the
wakeup deck (the later of Vdd = 0.3 and 1.1 V) and the off currents of the powerdown deck (the
largest magnitude of each rail over VENV of 0, 0.5 and 1.1 V). A table starts with the lines
envelope_delay_ps De and phase_delay_ps Dp, then wakeup_ps Tw and off_current_ua with the VENV,
VDDH, VDRV and VC currents (both or neither), then points N, followed by N rows of vdd_v
amplitude_v phase_deg supply_a, and lines that start with # are comments. A table without the
power-down lines stops the model when EN is low. Anything else stops the model with
$fatal. The model runs in Icarus Verilog 13 (iverilog -g2012) and in Verilator 5.046 (verilator
--binary --timing) with the same output, which the model tests compare byte for byte on a
128,000-sample stream. The model holds no dynamics beyond the two delays: the step response's slow
part, from the control loop, is not in it.

Plots
-----

Amplitude and phase against Vdd at every corner, the phase also over 0.5 to 1.1 V alone, from the
model bench's tables of the CI run at commit 53d212d (extracted core):

.. image:: pa_amplitude_phase.png

Output power and drain efficiency against Vdd, from the same tables. The efficiency is shown from
0.3 V up, because below it the output is mostly drive feedthrough:

.. image:: pa_power_efficiency.png

The two plots are written by `make plots` (tools/pa_plots.py) from build/signoff/pa/spec/model.

Unmet and pending
-----------------

- The EVM stretch row is missed at every corner with the receiver of IEEE 802.11a (-19.0 dB at
  ss_hot to -23.4 dB at ff_cold). Three attempts on the first-generation core and three on the
  amplitude's offset in the second-generation core are recorded in the design notes.
- The driver rail's decoupling units are simulated with the card's 35 ohm of gate resistance each,
  2.1 ohm in series with the bank, where the drawn array has about 0.06 ohm by estimate, so the
  VDRV ripple that the benches print is overstated (71 mV at ss_hot against 26 mV with the same
  capacitance of cap_cmim, sweep bench on the schematic).
- The output at Vdd = 0 is -24.7 dB of A(1.1 V) at ff_cold, 0.3 dB over the plan's budget of
  -25 dB, which no row judges; about 0.35 dB of it comes from the decoupling units' simulated series
  resistance (design notes, Feedthrough at ff_cold over its budget).
- Not built yet: the drawn driver and capacitor network and the assembled core (signoff/pending).
- Two design prints of the sweep bench, the cascode's Vds - Vdsat at its current peak and the least
  second-stage current in a carrier cycle, are not printed, because the devices' operating values
  in a transient hold their operating-point value.
- Wire and coil losses are plain resistors with the temperature coefficient of the kit's
  Rparasitic, because signoff refuses that element in a listed cell.
- Not assessed: the hot-carrier lifetime of the switch, a ramped VDRV, overshoot of the envelope
  above 1.1 V and tolerance of Vc. The loop and startup benches were not run at the crossings of
  passives against transistors or at the sf and fs corners, and the power-down benches were not run
  there either. The load-mismatch bench ran at ff_cold alone.

signoff/pending lists the open items, and CI prints it.
