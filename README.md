# diptrack-pa: 2.6 GHz auto-biased cascode class-E PA on IHP SG13G2

This is transistor-level hard IP for the polar (EER) transmitter of a radio chip. A constant-envelope
2.6 GHz drive switches an sg13_lv device under an sg13_hv cascode, and the envelope arrives as the
supply VENV (Vdd, 0 to 1.1 V). An auto-bias control circuit holds the cascode gate at
Vco = Vdd + Vc/2 (Vc = 1.4 V), so the cascode behaves as a near-constant resistance while VENV moves,
and the output amplitude and phase follow the envelope. The technique is that of "A Design of 2.6 GHz
Auto-Biasing Cascode Class-E PA with Vdd/AM and Vdd/PM Compensations in EER System" (sections II and
III).

```
           VDRV   EN            VENV (0..1.1 V)
            |     |              |            \
 RFIN -->[pa_driver]--G-->+      +--Lp--+      +---[pa_autobias]<-- VC (1.4 V), EN, VDRV
  50 ohm  NAND, 5 inverters|    coil    |            constant-gm bias, two-stage
                          |             |            Miller op-amp, summer gain 1.5
                          |             D--+--L0--+X--C0--+-- RFOUT (50 ohm)
                          |             |  +--CP--+       |
                          |             |                 L2
                          |             |                 TRAP--C2--VSS
                          |   [pa_stack]+--Csh              VDDH (3.0..3.6 V)
                          +---G  M2 hv cascode, gate VCO <----- VCO (op-amp output)
                                 M1 lv switch        |    +---> FB (top of the divider)
                                                   Cbyp 5 pF   VCO and FB join at the gate
 pa_outnet: Lp, L0, L2 (Q = 10)     pa_loadnet: Csh, CP, C0, C2, VENV decoupling (cap_cmim)
```

RFIN idles low. The driver has an even number of inversions, so an idle drive leaves the switch off.
The switch gate is coupled onto the cascode gate through 1.72 pF, so the cascode gains overdrive
while the switch conducts. The loop still sets the RF average of VCO, and the control law is
unchanged.

## Pins and supplies

| pin | range | feed that the IP is designed for |
|---|---|---|
| VENV | 0 to 1.1 V, the envelope | at most 1 ohm from the envelope source |
| VDRV | 1.08 to 1.32 V, the driver rail | 1 nH and 0.5 ohm in series (bond wire and pad) |
| VDDH | 3.0 to 3.6 V, the control rail | 1 nH and 0.5 ohm in series (bond wire and pad) |
| VC | 1.4 V | 50 ohm |
| RFIN | 0 to VDRV, 2.6 GHz, idles low | 50 ohm |
| EN | 0 or VDRV, high for active | a logic output (100 ohm in the benches) |
| RFOUT | into 50 ohm | |
| VSS | ground | |

The driver rail is decoupled on chip by 16 sg13_hv_nmos units (73 pF at the carrier, decap bench at
ss_hot), sized for the VDRV feed above, so a feed with more inductance needs its own check on the
sweep bench. Every bench feeds the rails this way.

The rails come up in one order: VDDH before VENV, with VDRV and EN in either order. With VDDH up
and VDRV absent the level shift rests in power-down. VENV may rise only once VDDH is within its
range, because the cascode gate is driven from it. The startup bench follows this order in both of
its ramped runs.

With EN low the PA is in power-down: the control circuit's bias and op-amp are off, switches open
the summer's VC leg and the feedback divider, the start-up pull-up is cut, an hv NMOS holds VCO at
VSS so that the cascode is off and rises from below at wake-up, and the driver's NAND input holds
the switch off whatever RFIN does. At the five corners each rail then draws at most 1.98 uA (VDRV
at ff_hot, the driver's leakage; every other rail and corner at most 0.1 uA) (powerdown bench);
with VDRV at 1.32 V on fast transistors at 85 C the driver rail leaks more, which the powerdown
bench does not cover. Vco settles within 30 mV of Vdd + Vc/2 67 to 105 ns after EN rises (wakeup
bench, drive held low). EN is shifted to the 3.3 V rail by two cross-coupled hv PMOS over hv
NMOS, driven through an sg13_lv inverter on VDRV; these few transistors belong to pa_autobias and
pa_driver.

## Blocks

| block | file | ports | contents | drawn |
|---|---|---|---|---|
| pa_driver | circuits/pa_driver.sp | IN OUT VDRV VSS EN | a NAND of IN and EN and five sg13_lv inverters, stage 5 skewed for a 56 % switch-gate duty, last two stages sized for the 600 um switch and the coupling capacitor, 16 sg13_hv_nmos decoupling units on VDRV | no |
| pa_stack | circuits/pa_stack.sp | D G S VCO VSS | M1 sg13_lv 600/0.13 um in 120 fingers, M2 sg13_hv 830/0.45 um as 16 instances, 5 pF cap_cmim bypass on VCO, 1.72 pF from G to VCO, 0.60 pF from S to VSS | layout/pa_stack.tcl |
| pa_autobias | circuits/pa_autobias.sp | VENV VC VCO FB VDDH VSS VDRV EN | constant-gm bias with start-up, PMOS-input two-stage Miller op-amp, summer of six 3 by 57 um rppd units, EN level shift, bias and leg switches, VCO park device | layout/pa_autobias.tcl |
| pa_loadnet | circuits/pa_loadnet.sp | D X RFOUT VENV VSS TRAP | Csh, the tank capacitor CP, C0, the trap capacitor C2 and 40 pF of VENV decoupling, all cap_cmim | no |
| pa_outnet | circuits/pa_outnet.sp | VENV D X RFOUT TRAP | coils Lp, L0 and L2 as series L and R with Q = 10 at 2.6 GHz | no |

circuits/pa_top.sp joins the blocks (VCO and FB at the cascode gate), carries the wire loads
between them, and is included by every bench.

## Output filter

The output network filters the harmonics at RFOUT with two resonators. L0 and CP form a tank in the
series arm that resonates at 4.97 GHz, just below 2f0, so it blocks H2 from the drain and is still
the series inductance at the carrier. L2 and C2 form a trap from RFOUT to VSS that resonates at
6.76 GHz, between H2 and H3. The trap is a capacitor at 2f0, where it divides against the tank, and
an inductor at 3f0, where it divides against the tank's capacitive side, so neither harmonic rests on
a narrow notch. A trap tuned to 2f0 itself would be series resonant with the tank near 3f0 and lift
H3. The tank sits below 2f0 because the ff corners draw the most H2 and their bcs capacitors move
every resonance up by 5.4 %. Lp and C0 set the drain load at the carrier with the filter in place.

| element | value | resonance | file |
|---|---|---|---|
| Lp | 2.1 nH, 3.43 ohm | | pa_outnet |
| L0 | 1.6 nH, 2.61 ohm | 4.97 GHz with CP | pa_outnet |
| L2 | 0.9 nH, 1.47 ohm | 6.76 GHz with C2 | pa_outnet |
| Csh | 0.06 pF (6.2 by 6.2 um) | | pa_loadnet |
| CP | 0.64 pF (20.6 by 20.6 um), D to X | | pa_loadnet |
| C0 | 1.75 pF (34.1 by 34.1 um), X to RFOUT | | pa_loadnet |
| C2 | 0.615 pF (20.2 by 20.2 um), TRAP to VSS | | pa_loadnet |

The filter is designed for the capacitor corners and a coil tolerance of +-5 %, with the resistance
of each coil scaled with it. The rows h2 and h3 (at most -30 dBc) are judged on the harm bench, the
sweep bench's 1.1 V point run alone, which prints the same H2 and H3 as the sweep. The filter was
designed on the circuits of commit 6094057, before the switch and driver were retuned, and the table
below is from `signoff sim signoff/pa.toml harm --schematic` on those circuits, the coil tolerance
from copies of pa_outnet with every coil scaled, and the unfiltered network from commit 75ea831.
The figures of the present core are in the Results section: H2 of -33.8 to -40.4 dBc and H3 of
-39.8 to -47.2 dBc on the extracted core (make corners at commit 0d6f3f2).

| figure (harm bench, schematic) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| H2 (dBc) | -33.9 | -32.7 | -32.2 | -38.6 | -36.0 |
| H3 (dBc) | -35.7 | -40.5 | -46.4 | -36.2 | -38.4 |
| H2, coils -5 % / +5 % (dBc) | -36.6 / -32.1 | -33.7 / -32.3 | -33.2 / -31.8 | -32.5 / -37.9 | -31.8 / -35.9 |
| H3, coils -5 % / +5 % (dBc) | -36.4 / -34.6 | -37.7 / -41.8 | -43.4 / -41.5 | -38.2 / -34.5 | -40.9 / -35.9 |
| H2 unfiltered (dBc) | -8.7 | -11.2 | -11.2 | -8.0 | -8.3 |
| H3 unfiltered (dBc) | -21.1 | -16.3 | -18.1 | -21.8 | -26.6 |
| drain efficiency at 1.1 V (%) | 35.2 | 39.2 | 28.1 | 40.9 | 29.6 |
| drain efficiency unfiltered (%) | 33.5 | 38.0 | 29.3 | 37.5 | 28.7 |
| output power at 1.1 V (dBm) | 10.88 | 11.20 | 9.50 | 11.60 | 9.97 |
| output power unfiltered (dBm) | 10.68 | 10.85 | 9.49 | 11.43 | 9.95 |
| envelope ratio (sweep bench) | 0.391 | 0.372 | 0.354 | 0.417 | 0.392 |
| envelope ratio unfiltered | 0.394 | 0.383 | 0.366 | 0.415 | 0.393 |
| harm bench CPU time (s) | 16.6 | 16.7 | 16.2 | 18.1 | 15.7 |

With pa_stack and pa_autobias taken from their extraction (make extract at commit 6094057), the
harm bench gives H2 of -32.4 to -38.7 dBc and H3 of -33.7 to -40.9 dBc, and with the coils at
+-5 % the least margins are H3 at tt (-31.6 dBc, coils +5 %) and H2 at ss_hot and ff_hot (-32.0
dBc). The bench takes 18.8 to 20.6 CPU seconds a corner on the extracted core.

Every row of the sweep bench is met at every corner on the schematic with the filter (sweep bench,
commit 6094057). Blocking the harmonics returns power that the unfiltered network delivered at 2f0
and 3f0, so the efficiency rises at four corners. At ss_hot it falls by 1.1 points and the envelope
ratio falls to 0.354, 0.004 above its limit. Drain efficiency stays under 30 % at ss_hot and ff_hot,
as it was without the filter.

## Drawn core

The stack and the control circuit are drawn by two Magic Tcl scripts on the kit's device
generators with hand-placed wiring. `make layout` writes build/layout/pa_stack.gds and
build/layout/pa_autobias.gds. Neither the GDS nor any extraction is committed.

| cell | area | size | wiring capacitance | own row, worst corner |
|---|---|---|---|---|
| pa_stack | 9720 um2 | 140.1 by 69.4 um | 792 fF | stack resistance at Vdd = 0.5 V, 10.78 ohm at ss_hot (at most 12); cascode gate resistance, 3.37 ohm at ss_hot (at most 5) |
| pa_autobias | 7432 um2 | 85.8 by 86.6 um | 865 fF | DC Vco error alone, 3.12 mV at ff_hot (at most 30) |

The wiring capacitance is the sum of the capacitors of the joined extraction, and the own rows'
figures come from `signoff run` of each block's configuration, both in the CI run at commit 151bc06
(CI time).

The stack's on-resistance row holds it to 12 ohm at Vdd = 0.5 V because the output network with
its filter presents 26.3 + j21.6 ohm at the drain at tt (44.0 ohm in parallel), 40.3 ohm in
parallel at ss_hot and 48.5 ohm at ff_cold (`make drainload`, an AC deck of pa_loadnet and
pa_outnet without the devices, at every corner), and the envelope ratio at ss_hot falls about
0.0076 per ohm of stack resistance and would reach its limit near 12.8 ohm.

The IP holds 34,369 um2 of cap_cmim, 19.7 % of the 174,800 um2 of MIM that the kit's rule MIM.gR
recommends for a whole chip, within the quarter of it (43,700 um2) that the IP allows itself. `make
mim` counts it as the sum of w times l of every cap_cmim instance in circuits/ (tools/mim_area.py),
which LVS ties to the drawn plates of pa_stack and pa_autobias; a circuit test fails CI above the
quarter. The VENV decoupling takes 26,634 um2 of it, and the driver rail is decoupled by MOS
capacitors, which hold no MIM.

In pa_stack, M2 lies above M1. The drain strap runs on Metal3 to Metal5 along the top edge and leaves
on TopMetal1 over its whole length (160 TopVia1 cuts), and the D pin is that TopMetal1 strap. The S
strap joins M2's source to M1's drain through a Metal4 bridge. M1's source strap carries VSS on
Metal3 to Metal5 and leaves on TopMetal1 over M1 through 216 TopVia1 cuts, 8.9 um wide, and the
VSS pin is that strap. M1's 120 fingers of 5 um are fed from both of their nets' Metal3 bands, which
meet at the middle of the device, so that each generated stub carries the current of its own half
finger at the load-mismatch bench's worst current. M2's two gate bars are strapped on Metal3 with Via2 at every finger and joined by a
via column at each end. The right column reaches a TopMetal1 spine through 34 TopVia1 cuts, and the
spine joins the four bypass units' top plates and the bottom plate of the coupling capacitor, so
XCC lands on the gate bus. The left column is fed from the spine over TopMetal2, so the gate is fed
from both ends (about 0.8 ohm drawn, doc/design_notes.rst). The G bus runs on Metal3 under M1 to the
coupling capacitor's top plate, away from the drain. The design notes tabulate every strap against
the kit's current density. In
pa_autobias the input pair is a common-centroid quad in its own n-well on the tail net, the mirror
is interdigitated (A B B A), the larger device of the constant-gm pair is split on both sides of
the smaller one in wells on its source net, and the six summer units lie side by side with a
dummy at each end. The Miller capacitor sits over the output stage's load devices. The power-down
devices fill the free space of the earlier outline: the leg switches beside the summer's ends, the
latch and inverter under the mirror row, the bias switches on the start-up device's well and the
VCO park device beside the output stage, so the cell kept its area.

![pa_stack](doc/pa_stack_layout.png)

![pa_autobias](doc/pa_autobias_layout.png)

The pictures are made by `$PYTHON_EXE tools/layout_png.py build/layout/CELL.gds CELL doc/CELL_layout.png`.

Each drawn block has a configuration of kind analog (signoff/pa_stack.toml, signoff/pa_autobias.toml)
with the PA's five corners, DRC, LVS, its own rows on the extracted block and, for pa_stack, the layout
fault. Both end in SIGNOFF PASS. signoff/pa.toml simulates the whole PA on the extracted core.
Magic writes every gate finger as a transistor of its own, which is four to six times slower to
simulate (doc/design_notes.rst), so `make extract` joins the fingers of each transistor into the
schematic's instances with tools/merge_fingers.py, keeps every extracted capacitor and sets
pre_layout=1, which keeps the overlap capacitance that Magic's pre_layout=0 drops. All three
configurations name that netlist as the extraction of each drawn cell.

The kit's hv card adds 35 ohm of gate resistance to every instance whatever its finger count, so
M2 is 16 instances in the schematic and in the joined extraction. The gate bench (benches/gate.sp)
fits the series resistance behind VCO from the admittance over 0.5 to 20 GHz, and pa_stack's own
row holds it to 5 ohm. Every figure signed off up to commit d8b87c6 was made with M2 as one
instance, that is with about 35 ohm in series with the cascode gate, which the drawn gate does not
have.

## Model

model/pa_model.sv is a real-number SystemVerilog model of the whole PA for system simulation. It
holds a table of the output amplitude, its phase against the drive and the envelope-supply current
against Vdd, interpolates linearly between the table's points, and delays the envelope path by De
and the drive-phase path by Dp:

| port | direction | unit | meaning |
|---|---|---|---|
| venv | in | V | envelope supply Vdd, held at the table's ends outside it |
| drive_phase | in | deg | phase of the switch drive |
| en | in | bit | EN, high for active |
| rf_amp | out | V peak | fundamental at RFOUT into 50 ohm, A(Vdd(t - De)) while awake, else 0 |
| rf_phase | out | deg | drive_phase(t - Dp) + P(Vdd(t - De)) |
| supply_current | out | A | mean current from the envelope supply, I(Vdd(t - De)) while awake, else the VENV off current |
| standby_current | out | A | current from VDDH, VDRV and VC together while asleep, else 0 (the table holds no active figure for those rails) |

The model sleeps from EN's fall and wakes Tw after EN's last rise, so a rise that a fall overtakes
never wakes it. The table is read at time 0 from the file named by +table=FILE. It starts with the
lines envelope_delay_ps De and phase_delay_ps Dp, then optionally wakeup_ps Tw and off_current_ua
with the VENV, VDDH, VDRV and VC currents with EN low (both or neither), then points N, followed by
N rows of vdd_v amplitude_v phase_deg supply_a, and lines that start with # are comments. A table
without the power-down lines stops the model when EN is low. Any malformed table stops the model
with $fatal. The model bench (tools/model_bench.py) writes it from whole-PA transients on the
extracted core at the bench's own corner, on a grid from 0 to 1.1 V in 0.1 V steps. De is the mean
delay of the output amplitude behind a VENV step up and down between 0.5 and 1.0 V. Dp is the mean
delay of the output phase behind the drive's phase for a 30 deg advance and retard of the drive at
Vdd = 0.5 and 1.0 V. Tw and the off currents come from the project's wakeup and powerdown decks run
by the model bench on the same netlist: the later wake-up of Vdd = 0.3 and 1.1 V, and the largest
magnitude of each rail's current over VENV of 0, 0.5 and 1.1 V. The transmitter must align the two paths: the amplitude lags the phase by
De - Dp on average, and by the step figures of the datasheet on each edge.

The model runs in Icarus Verilog 13 (`iverilog -g2012`) and in Verilator 5.046
(`verilator --binary --timing`) with the same output, which the model tests compare on a
128,000-sample stream. tools/pa_model_run.py takes the simulator from its argument or from the
environment variable PA_MODEL_SIMULATOR (icarus, the default, or verilator), and keeps one build
for each simulator and state of the sources in build/model_sim. model/pa_model_tb.sv is the stream
testbench that the EVM and the model bench use. The model bench runs the model in Verilator.

The model bench compares the model with transistor runs off the grid (0.55 to 1.05 V), prints the
model's own phase spread, AM error and efficiency at 0.5 and 1.1 V, and passes an IEEE 802.11a
OFDM signal through the model (tools/pa_evm.py): 20 frames, each of the short and long training
symbols and 16 data symbols of 16-QAM on 52 carriers in 20 MHz, eight-fold oversampled, seed 1. The
envelope is clipped 6 dB above its RMS level, the clip level maps to Vdd = 1.1 V, and the phase
drives the switch. The EVM is measured with the receiver of IEEE 802.11a, section 17.3.9.7: the
channel of each carrier from the long training symbols of its frame, the common phase of each
symbol from the pilots, and the error to the nearest constellation point. The frame timing is known
and the model has no frequency offset, so the receiver has no search for either. The known-data fit
of one complex gain is printed beside it (evm_fit_db). The EVM is split into AM, PM and delay
terms, each a model run with that impairment alone and each including the clipping, and the
clipping alone. Beside the plain figure the bench prints the EVM behind the best affine map of the
envelope onto Vdd (Vdd = V0 + (1.1 V - V0) m/clip, clipped at 1.1 V, V0 from a golden-section search
of six model runs over 0 to 0.4 V) and behind a static predistortion from the table. Both are the
transmitter's choice, and the stretch row judges the plain proportional map. `make evm` runs the
same split for 16-QAM and for 64-QAM (802.11a's 54 Mbit/s). The datasheet (doc/datasheet.rst)
holds both splits at every corner.

## Results

The rows on the extracted core, the model rows and the design prints come from `make corners` on a
clean clone of commit 0d6f3f2 (every bench at every corner as one `signoff sim` each, 30 mismatch
samples at each corner), in which pa_stack and pa_autobias are simulated from their extracted
layouts and the driver, the capacitor network and the coils from their schematics. The CI run
named under CI time judges the same rows and gave the same figures (mismatch at tt alone). The
tables are written by `tools/results_table.py` from the run folders. Every row of the
specification and every project row is met at every corner on the extracted core. The EVM stretch
row is missed at every corner.

Extracted core:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| output power at 1.1 V (dBm) | >= 8 | 10.69 | 10.83 | 9.21 | 11.33 | 9.77 |
| drain efficiency at 1.1 V (%) | >= 20 | 39.2 | 42.3 | 30.6 | 46.3 | 33.4 |
| drain efficiency at 0.5 V (%), stretch | >= 15 | 31.5 | 32.5 | 21.5 | 40.3 | 25.8 |
| switch peak Vds (V) | <= 1.5 | 1.179 | 1.185 | 1.171 | 1.188 | 1.164 |
| cascode peak Vds (V) | <= 3.6 | 1.93 | 1.77 | 1.46 | 2.10 | 1.68 |
| cascode peak Vgd (V) | <= 3.6 | 1.71 | 1.70 | 1.65 | 1.73 | 1.65 |
| phase spread, 0.5 to 1.1 V (deg) | <= 8 | 2.75 | 1.59 | 2.95 | 4.71 | 4.79 |
| AM error from best line (% of full scale) | <= 5 | 0.19 | 0.25 | 0.29 | 0.14 | 0.28 |
| envelope ratio A(0.5 V)/A(1.1 V) | 0.35 to 0.60 | 0.398 | 0.380 | 0.363 | 0.424 | 0.401 |
| phase spread, fine sweep (deg) | <= 8 | 2.75 |  |  |  |  |
| Vco error, 0.3 to 1.1 V (mV) | <= 30 | 2.11 | 1.91 | 2.15 | 2.29 | 3.00 |
| tracking bandwidth at Vdd 0.3, 0.7 and 1.1 V (MHz) | >= 30 | 66.4 | 56.9 | 51.9 | 84.6 | 75.2 |
| phase margin (deg) | >= 55 | 66.2 | 69.4 | 68.9 | 62.6 | 61.8 |
| Vco error after start-up (mV) | <= 30 | 1.89 | 1.66 | 1.91 | 2.07 | 2.59 |
| control-rail current (mA) | <= 3 | 1.47 | 1.13 | 1.45 | 1.53 | 1.85 |
| Vco error from a steady rail (mV), project row | <= 30 | 1.89 | 1.66 | 1.91 | 2.07 | 2.59 |
| VENV current, drive idle (mA), project row | <= 1 | 0.020 | 0.018 | 0.018 | 0.022 | 0.021 |
| model phase against transistors, 0.55 to 1.05 V (deg) | <= 1.5 | 0.07 | 0.04 | 0.06 | 0.07 | 0.08 |
| model efficiency at 0.5 V over that at 1.1 V, project row | >= 0.6 | 0.808 | 0.773 | 0.707 | 0.873 | 0.775 |
| EVM through the model, receiver of IEEE 802.11a (dB), stretch | <= -25 | -22.6 | -20.0 | -19.0 | -23.4 | -21.9 |
| H2 at 1.1 V, one-point bench (dBc), project row | <= -30 | -35.2 | -34.4 | -33.8 | -40.4 | -37.6 |
| H3 at 1.1 V, one-point bench (dBc), project row | <= -30 | -44.0 | -39.8 | -40.2 | -47.2 | -45.9 |
| efficiency ratio of a two-point table, project row | >= 0.6 | 0.808 | 0.773 | 0.707 | 0.873 | 0.775 |
| VDDH current, EN low (uA), project row | <= 10 | 0.015 | 0.001 | 0.015 | 0.009 | 0.011 |
| VDRV current, EN low (uA), project row | <= 10 | 0.054 | 0.019 | 0.060 | 0.093 | 1.978 |
| VC current, EN low (uA), project row | <= 10 | 0.0005 | 0.0002 | 0.0003 | 0.0005 | 0.0005 |
| VENV current, EN low (uA), project row | <= 10 | 0.092 | 0.002 | 0.092 | 0.037 | 0.059 |
| wake-up to Vco within 30 mV (ns), project row | <= 1000 | 81 | 105 | 97 | 67 | 74 |
| switch peak Vds across EN edges (V), project row | <= 1.5 | 1.014 | 0.951 | 1.019 | 1.049 | 1.088 |
| cascode peak Vds across EN edges (V), project row | <= 3.6 | 1.95 | 1.82 | 1.54 | 2.26 | 1.83 |
| cascode peak Vgd across EN edges (V), project row | <= 3.6 | 1.70 | 1.66 | 1.62 | 1.72 | 1.66 |

The control-rail current and the fine sweep bind at tt alone; the other corners are printed by the
sweep bench, and the fine sweep ran at tt. The tightest margins are the envelope ratio at ss_hot
(0.363 against 0.35), the drain efficiency at ss_hot (30.6 %, against the row's 20 % and the
project's goal of 30 %), the output power at ss_hot (9.21 dBm) and the phase spread at ff_hot
(4.79 deg). The output at Vdd = 0 reads -24.7 dB of A(1.1 V) at ff_cold, 0.3 dB over the plan's
budget, which no row judges (doc/design_notes.rst, signoff/pending). The loop bench takes the
tracking bandwidth at Vdd = 0.3, 0.7 and 1.1 V alone; it is lower at Vdd = 0, which the loop bench
does not measure.

Schematic (`signoff sim signoff/pa.toml BENCH --schematic` on the circuits of commit 0d6f3f2; the
harm bench at every corner, the sweep bench at three):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| H2 at 1.1 V, harm bench (dBc) | -34.6 | -33.5 | -33.2 | -39.7 | -37.1 |
| H3 at 1.1 V, harm bench (dBc) | -36.2 | -30.7 | -32.9 | -36.8 | -40.3 |
| output power at 1.1 V, harm bench (dBm) | 10.74 | 10.84 | 9.22 | 11.38 | 9.81 |
| drain efficiency at 1.1 V, harm bench (%) | 38.7 | 41.0 | 30.2 | 45.1 | 33.2 |
| envelope ratio, sweep bench | 0.398 | | 0.365 | 0.423 | |
| phase spread, 0.5 to 1.1 V, sweep bench (deg) | 3.57 | | 3.73 | 5.76 | |
| Vco error, sweep bench (mV) | 2.00 | | 2.11 | 2.12 | |
| output at Vdd = 0, sweep bench (dB) | -26.9 | | -28.4 | -25.1 | |

H3 on the schematic now meets the project row at every corner (-30.7 dBc at ss_cold, where commit
dcc8cdc gave -29.8 dBc). The other benches were not run on the schematic
at this commit.

### Mismatch

The track bench's Vco error over 30 fixed-seed mismatch samples on the extracted core, from the same
`make corners` (the row binds at tt; the other corners are printed):

| corner | samples | worst Vco error (mV) | worst sample | limit |
|---|---|---|---|---|
| tt | 30 | 7.75 | 26 | <= 30 |
| ss_cold | 30 | 7.27 | 15 | <= 30 |
| ss_hot | 30 | 7.38 | 15 | <= 30 |
| ff_cold | 30 | 8.36 | 26 | <= 30 |
| ff_hot | 30 | 8.76 | 15 | <= 30 |

### Design prints

These are printed by the sweep, typ, model, wakeup and enedge benches and judged by no row.
Extracted core (the same `make corners`):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output at Vdd = 0 against A(1.1 V) (dB) | -25.9 | -28.3 | -27.1 | -24.7 | -26.1 |
| phase at Vdd = 0 (deg) | -149 | 120 | 107 | -78 | -160 |
| phase spread, 0.2 to 1.1 V (deg) | 15.4 |  |  |  |  |
| AM error from a line through zero, 0.5 to 1.1 V (% of full scale) | 4.15 | 5.73 | 6.81 | 2.22 | 3.92 |
| H2 at 1.1 V (dBc) | -35.2 | -34.4 | -33.8 | -40.4 | -37.6 |
| H3 at 1.1 V (dBc) | -44.0 | -39.8 | -40.2 | -47.2 | -45.9 |
| efficiency over all rails at 1.1 V (%) | 21.3 | 25.5 | 17.8 | 22.7 | 18.8 |
| envelope-supply current at 1.1 V (mA) | 28.3 | 27.0 | 25.6 | 27.9 | 26.8 |
| driver-rail power at 1.1 V (mW) | 20.4 | 15.4 | 15.1 | 25.0 | 16.7 |
| control-rail power at 1.1 V (mW) | 4.8 | 3.3 | 4.3 | 5.5 | 5.5 |
| driver-rail ripple at the pins, 1.1 V (mV p-p) | 120 | 74 | 71 | 183 | 106 |
| driver rail at the pins, least (V) | 1.076 | 0.996 | 0.997 | 1.143 | 0.970 |
| driver rail at the pins, greatest (V) | 1.237 | 1.108 | 1.108 | 1.367 | 1.113 |
| M1 Vds at the gate's 10 % point, 1.1 V (V) | 0.92 | 0.83 | 0.82 | 0.97 | 1.02 |
| switch-gate rise, 10 to 90 % (ps) | 79 | 107 | 112 | 58 | 81 |
| switch-gate fall, 90 to 10 % (ps) | 62 | 87 | 94 | 43 | 67 |
| model amplitude against transistors, 0.55 to 1.05 V (% of A(1.1 V)) | 0.03 | 0.02 | 0.06 | 0.02 | 0.03 |
| model phase spread, 0.5 to 1.1 V (deg) | 2.75 | 1.59 | 2.95 | 4.71 | 4.79 |
| model phase spread, 0.2 to 1.1 V (deg) | 15.4 | 11.5 | 15.7 | 19.1 | 19.9 |
| model AM error from best line (% of full scale) | 0.23 | 0.30 | 0.37 | 0.17 | 0.33 |
| model drain efficiency at 0.5 V (%) | 30.4 | 31.5 | 20.9 | 38.6 | 24.9 |
| model drain efficiency at 1.1 V (%) | 37.6 | 40.7 | 29.5 | 44.3 | 32.1 |
| envelope-path delay, step up (ps) | 1585 | 3068 | 3119 | 739 | 1044 |
| envelope-path delay, step down (ps) | 475 | 1128 | 1031 | 194 | 171 |
| envelope-path delay in the model, mean (ps) | 1030 | 2098 | 2075 | 466 | 607 |
| phase-path delay in the model, mean of four steps (ps) | 441 | 446 | 439 | 385 | 434 |
| amplitude behind phase, envelope step up (ps) | 1144 | 2622 | 2680 | 354 | 610 |
| amplitude behind phase, envelope step down (ps) | 34 | 682 | 593 | -191 | -263 |
| EVM, known-data fit of one gain (dB) | -23.8 | -21.0 | -20.3 | -24.6 | -23.2 |
| EVM, AM term (dB) | -24.4 | -20.5 | -19.7 | -29.0 | -25.1 |
| EVM, PM term (dB) | -25.1 | -26.6 | -25.0 | -23.5 | -23.2 |
| EVM, delay term (dB) | -29.3 | -27.9 | -27.9 | -29.6 | -29.5 |
| EVM, clipping alone (dB) | -29.6 | -29.6 | -29.6 | -29.6 | -29.6 |
| EVM behind a static predistortion from the table (dB) | -29.3 | -27.8 | -27.9 | -29.5 | -29.5 |
| EVM behind the best affine map of the envelope (dB) | -27.0 | -27.4 | -26.8 | -24.5 | -25.1 |
| offset of that map at zero envelope (V) | 0.081 | 0.117 | 0.130 | 0.036 | 0.081 |
| wake-up at Vdd = 0.3 V (ns) | 77 | 100 | 95 | 63 | 71 |
| wake-up at Vdd = 1.1 V (ns) | 81 | 105 | 97 | 67 | 74 |
| cascode peak Vds, 200 ns after EN falls (V) | 1.74 | 1.68 | 1.44 | 1.89 | 1.56 |
| cascode peak Vds, 200 ns after EN rises (V) | 1.95 | 1.82 | 1.54 | 2.26 | 1.83 |

The output at Vdd = 0 is drive feedthrough. The efficiency over all rails counts the driver and
control rails as well as VENV. The driver rail's ripple is overstated, because every decoupling
unit carries the kit's 35 ohm of gate resistance (2.1 ohm in series with the bank) where the drawn
array has about 0.06 ohm by estimate; with 154 pF of cap_cmim it was 12 to 25 mV. The slower rise
of the switch gate (58 to 112 ps against 44 to 96 ps before) comes from the same droop of the rail.
The AM error against a line through zero is what the EVM's AM term follows, since the best-line row
cannot see the offset of the amplitude's straight part.

The output phase follows a step of the drive phase 385 to 446 ps later, and the output amplitude
follows a VENV step up 0.74 to 3.12 ns later and a step down 0.17 to 1.13 ns later, so the
amplitude lags the phase by 0.35 to 2.68 ns on a step up. On a step down it lags by 34 to 682 ps
at tt and the slow corners and leads by 191 and 263 ps at ff_cold and ff_hot. The EVM through the
model, taken with the receiver of IEEE 802.11a, is -19.0 to -23.4 dB and 1.0 to 1.3 dB worse than
the known-data fit, because the PA also distorts the long training symbols from which the receiver
takes its channel. The AM term is the largest at tt, ss_cold and ss_hot and the PM term at ff_cold
and ff_hot. Behind the best affine map of the envelope onto Vdd, with an offset of 0.04 to 0.13 V
at zero envelope, the same tables give -24.5 to -27.4 dB. doc/design_notes.rst records three
attempts on that offset in the circuit, none adopted.

### Ruggedness

Into a 3:1 VSWR at eight phases of the reflection (a 50 ohm line ending in 150 ohm, `make vswr`, the
extracted core at ff_cold with Vdd = 1.1 V) every device peak stays within the specification's stress
limits: the switch at most 1.19 V, the cascode's Vds at most 2.62 V and its Vgd at most 1.84 V.
VENV draws up to 42.2 mA at the 16.7 ohm phase (180 deg), against 27.9 mA into 50 ohm at ff_cold,
and the stack's straps and finger stubs are sized for 44.1 mA, the bench's figure on the core before
the MOS decoupling, within the kit's densities (design notes, Straps and current density). The bench
is not part of CI; it ran at ff_cold alone, on a clean clone of commit 53d212d.

### Outside CI

The sweep and harmonic benches were run on the extracted core at the four crossings of passives
against transistors (ss_cold_bcs, ss_hot_bcs, ff_cold_wcs, ff_hot_wcs, each with its corner's
supplies and temperature) with every coil of pa_outnet at -5 % and at +5 % (`signoff sim` on
scratch copies of commit dcc8cdc whose corners were the crossings). Every row of the sweep bench is
met at all eight, and H2 and H3 stay at or below -31.6 dBc (H2 at ff_cold_wcs with the coils at
+5 %). The least margins are the output power at ss_hot_bcs (9.21 dBm), the drain efficiency at
ff_hot_wcs (30.9 %) and the envelope ratio at ss_hot_bcs (0.373). The loop and startup benches were
not run at the crossings.

## Use

On a fresh machine, from the project's root:

```
make layout    # the drawn core, build/layout/{cell}.gds
make extract   # signoff extract on both cells, and the fingers joined for the whole-PA runs
make typ       # fine sweep at tt, amplitude and phase from 0 to 1.1 V
make corners   # every bench and the model at every corner, 30 mismatch samples at each, timed
make model     # the model's table at tt (build/model/spec/model/tt/table.txt) and its agreement check
make evm       # 16-QAM and 64-QAM OFDM through the model of that table, with its AM, PM and delay terms
make fixedbias # reference run with the control circuit replaced by a fixed source, at tt and ss_cold
make vswr      # load mismatch: VSWR 3:1 at eight phases at ff_cold, one line a phase
make drainload # the output network's impedance at the drain at the carrier, every corner
make decap     # the driver rail's on-chip capacitance, series resistance and leakage, every corner
make mim       # the IP's cap_cmim area against a quarter of rule MIM.gR
make plots     # the datasheet plots, from the model tables of the last signoff run
make test      # measurement tests, layout, extraction, then signoff run on every configuration
```

make model runs the model bench through `signoff sim` at tt alone, six ngspice runs at a time
(MODEL_JOBS), outside `signoff run`. make evm uses the table of an earlier make model as it stands,
and runs make model first when there is none. It runs 16-QAM and 64-QAM by default, and
`make evm MODULATION=64qam` runs one. `PA_MODEL_SIMULATOR=verilator make evm` runs the model in
Verilator.

`bash .ci/run` installs the system and Python packages, prints signoff/pending and runs `make test`.

The tools needed are ngspice 45, Magic, Netgen, KLayout, Icarus Verilog 13 or newer, Verilator 5
with a C++ compiler, Python 3 with
NumPy, matplotlib and pytest, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off
command. Its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

## Faults

Each fault is planted by signoff in a copy of the project from a patch in tests/faults/.

| fault | patches | build | must fail |
|---|---|---|---|
| Miller capacitor returned to VSS | circuits/pa_autobias.sp, layout/pa_autobias.tcl | make extract | phase margin (signoff/pa.toml) |
| summer weights swapped | circuits/pa_autobias.sp, layout/pa_autobias.tcl | make extract | start-up and the model's efficiency ratio from a two-point table (signoff/pa.toml), DC Vco error (signoff/pa_autobias.toml) |
| VC-leg switch gate tied to VDDH | circuits/pa_autobias.sp, layout/pa_autobias.tcl | make extract | VC current with EN low, powerdown bench (signoff/pa.toml) |
| bypass bottom plate off VSS | layout/pa_stack.tcl | make layout | LVS (signoff/pa_stack.toml) |
| trap capacitor drawn at twice its value | circuits/pa_loadnet.sp | none | h3 at every corner, harm bench (signoff/pa.toml) |

The control-circuit faults patch the schematic and the layout script together, because the whole PA
is simulated from the extracted layout. Their build remakes the extraction as well as the layout.
pa_loadnet is not drawn, so the filter fault patches its schematic alone and needs no build. With the
trap capacitor at 1.23 pF the trap resonates at 4.78 GHz, and H3 at RFOUT rises to -21.1 to -23.5 dBc
at the five corners on the extracted core (-39.8 to -47.2 dBc without the fault). With the Miller
capacitor returned to VSS the phase margin is -0.7 to 7.3 deg, and with the summer's weights swapped
the Vco error after start-up is 147 to 148 mV. The figures of this section come from the CI run at
commit 53d212d.

The summer fault has two entries in signoff/pa.toml. Its second moves a figure of the model: with the
weights swapped the cascode gate sits 0.45 V high at Vdd = 0.5 V and the drain efficiency at 0.5 V
falls against that at 1.1 V, to 0.517 to 0.659 of it, under the project row's 0.6 at four of the
five corners (0.707 to 0.873 without the fault). It is aimed at the backoff bench, which runs the model bench's two
table points (0.5 and 1.1 V) alone and takes the ratio through the model from that two-point table,
the same figure that the model bench prints from its whole table (0.80593 and 0.805933 at tt), in
about a fifteenth of its CPU time.

The power-down fault ties the gate of the summer's VC-leg switch to VDDH, so the leg never opens
and VC feeds VENV through three summer units with EN low: 84.4 to 105.0 uA from VC over the five
corners (powerdown bench in the CI run), against the row's 10 uA. Every active figure and the EN-edge bench's peaks move by less than 1 %, so the fault
is aimed at the current row and not at the stress bench.

## Open items

signoff/pending lists what stays open, and `.ci/run` prints it: the EVM stretch row, missed at every
corner with the receiver of IEEE 802.11a; two design prints of the sweep bench that cannot be
measured as it stands; the 'tool:' row on the kit's wire resistor; the driver-rail decoupling units,
whose simulated gate resistance (the card's 35 ohm per instance) is far above the drawn array's, so
the printed VDRV ripple is overstated; the output at Vdd = 0 at ff_cold, 0.3 dB over the plan's
budget; CI's time, which has passed 30 minutes; and the drawn driver, capacitor network and
assembled core, which are not built yet. doc/datasheet.rst is the reference manual with each row's
figure, its source and its run. doc/design_review.rst holds the reviews of the plan, and
doc/design_notes.rst the failures met while building the circuit, the layout, the model and the EVM,
the attempts on rows that missed, the runs at the corner crossings, the design prints and the strap
table.

## CI time

`bash .ci/run` on a clean clone of commit 53d212d beside the shared folder, with an empty HOME and
CI=true, took 1679 s on 8 cores. The 448 measurement and model tests took 106 s. `signoff run
signoff/pa.toml` spent 1320 s on its rows and 213 s on its five faults, and the layout, the
extraction and the two drawn blocks' configurations took the rest. Every figure of that run equals
the `make corners` run below. signoff started the benches in the order of their rows, so the
EN-edge bench, whose rows came last, started at 1037 s and ran alone to 1316 s on five of the eight
cores, while the five model benches ran from 503 to 1060 s. The EN-edge rows now come first among
the project's rows. `bash .ci/run` on a clean clone of commit 151bc06, which has that order, took
1682 s: the EN-edge benches started beside the model benches but shared the cores with the models'
own parallel runs and the last track samples, so the rows took 1330 s and the faults 196 s, and
every figure was the same. With no bench changed, `bash .ci/run` then took 1784 s on a clean clone
of commit 30d8519 (rows 1397 s, faults 214 s, tests 120 s) and 1807 s on one of commit def6e4c
(rows 1394 s, faults 227 s, tests 140 s), 7 s over the 30 minutes that the plan allows, so CI time
stands in signoff/pending. Later runs took 1848 s (commit f4847d4; rows 1404 s, faults 244 s, tests
147 s) and 2243 s (commit 3abc7ac, a 0.01 um layout change and no bench changed; rows 1759 s,
faults 260 s, tests 155 s).

CPU time of each bench and corner, on one core each, from `make corners` on a clean clone of commit
0d6f3f2 (build/corners/times.txt; extracted core):

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| track | 2321 | 2321 | 2288 | 2547 | 2326 |
| model | 581 | 578 | 587 | 584 | 540 |
| sweep | 199 | 211 | 199 | 226 | 216 |
| enedge | 190 | 153 | 143 | 226 | 180 |
| harm | 30 | 25 | 25 | 25 | 23 |
| loop | 6 | 6 | 6 | 7 | 6 |
| startup | 16 | 17 | 16 | 15 | 16 |
| powerdown | 37 | 37 | 37 | 44 | 45 |
| wakeup | 10 | 12 | 10 | 10 | 11 |
| backoff | 47 | 46 | 48 | 55 | 49 |
| typ | 502 |  |  |  |  |

The track bench's figure is its 30 samples, run one after another; the model bench's holds its
ngspice runs, among them the powerdown and wakeup decks for its table, and the EVM's model runs, one
at a time. The whole of `make corners` took 2565 s on 8 cores (295 CPU minutes), the longest benches
first. CI runs the mismatch samples at tt alone. Against the earlier table (commit dcc8cdc) the
sweep costs 1.1 to 1.3 times as much, the model bench 1.5 times and the track and typ benches 1.7
times. The 16 decoupling units of the driver rail and the power-down devices add PSP instances to
every whole-PA run (the harm bench at tt took 23.0 CPU s with the units against 18.3 s with the MIM
bank, on the core before the power-down mode), and 128 units, which the ripple alone would favour,
would cost 3.4 times. The EN-edge bench, two 200 ns windows with the drive running, adds
143 to 226 CPU s a corner, and no fault is aimed at it. The summer's model fault now reruns the
backoff bench (46 to 55 CPU s a corner) instead of the model bench (540 to 587 s).

The first-generation CI took 1617 s (commit 3fe2634). Three changes keep the second generation
inside 30 minutes although M2 is now 16 instances, which costs about 1.35 times the CPU of every
whole-PA transient: every envelope point of the sweep, typ, harmonic and model benches stops at
32 ns instead of 44 ns, and the harmonic rows and their fault use a one-point bench.
`make corners` is not part of CI.
