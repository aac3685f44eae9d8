# diptrack-pa: 2.6 GHz auto-biased cascode class-E PA on IHP SG13G2

This is transistor-level hard IP for the polar (EER) transmitter of a radio chip. A constant-envelope
2.6 GHz drive switches an sg13_lv device under an sg13_hv cascode, and the envelope arrives as the
supply VENV (Vdd, 0 to 1.1 V). An auto-bias control circuit holds the cascode gate at
Vco = Vdd + Vc/2 (Vc = 1.4 V), so the cascode behaves as a near-constant resistance while VENV moves,
and the output amplitude and phase follow the envelope. The technique is that of "A Design of 2.6 GHz
Auto-Biasing Cascode Class-E PA with Vdd/AM and Vdd/PM Compensations in EER System" (sections II and
III).

```
           VDRV                 VENV (0..1.1 V)
            |                    |            \
 RFIN -->[pa_driver]--G-->+      +--Lp--+      +---[pa_autobias]<-- VC (1.4 V)
  50 ohm   6 inverters    |     coil    |            constant-gm bias, two-stage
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

RFIN idles low. The driver has an even number of inverters, so an idle drive leaves the switch off.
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
| RFOUT | into 50 ohm | |
| VSS | ground | |

The driver's 154 pF of on-chip decoupling is sized for the VDRV feed above. With the first 38 pF the
rail rang against that feed and the envelope ratio at ss_hot fell to its limit (doc/design_notes.rst),
so a feed with more inductance needs its own check on the sweep bench. VDDH must be present whenever
VENV is above 0.3 V. Every bench feeds the rails this way.

## Blocks

| block | file | ports | contents | drawn |
|---|---|---|---|---|
| pa_driver | circuits/pa_driver.sp | IN OUT VDRV VSS | six sg13_lv inverters, stage 5 skewed for a 56 % switch-gate duty, last two stages sized for the 600 um switch and the coupling capacitor, 154 pF of VDRV decoupling | no |
| pa_stack | circuits/pa_stack.sp | D G S VCO VSS | M1 sg13_lv 600/0.13 um, M2 sg13_hv 830/0.45 um as 16 instances, 5 pF cap_cmim bypass on VCO, 1.72 pF from G to VCO, 0.60 pF from S to VSS | layout/pa_stack.tcl |
| pa_autobias | circuits/pa_autobias.sp | VENV VC VCO FB VDDH VSS | constant-gm bias with start-up, PMOS-input two-stage Miller op-amp, summer of six 3 by 57 um rppd units | layout/pa_autobias.tcl |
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
The figures of the final core are in the Results section: H2 of -34.4 to -39.5 dBc and H3 of -36.1
to -46.1 dBc on the extracted core at commit dcc8cdc.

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
| pa_stack | 9720 um2 | 140.1 by 69.4 um | 699 fF | stack resistance at Vdd = 0.5 V, 10.71 ohm at ss_hot (at most 15); cascode gate resistance, 3.32 ohm at ss_hot (at most 5) |
| pa_autobias | 7432 um2 | 85.8 by 86.6 um | 732 fF | DC Vco error alone, 0.89 mV at ff_cold (at most 30) |

In pa_stack, M2 lies above M1. The drain strap runs on Metal3 to Metal5 along the top edge and leaves
on TopMetal1 over its whole length (160 TopVia1 cuts), and the D pin is that TopMetal1 strap. The S
strap joins M2's source to M1's drain through a Metal4 bridge. M1's source strap carries VSS on
Metal3 to Metal5 and leaves on TopMetal1 over its whole length (70 TopVia1 cuts), and the VSS pin
is that strap. M2's two gate bars are strapped on Metal3 with Via2 at every finger and joined by a
via column at each end. The right column reaches a TopMetal1 spine through 34 TopVia1 cuts, and the
spine joins the four bypass units' top plates and the bottom plate of the coupling capacitor, so
XCC lands on the gate bus. The left column is fed from the spine over TopMetal2, so the gate is fed
from both ends (about 0.8 ohm drawn, doc/design_notes.rst). The G bus runs on Metal3 under M1 to the
coupling capacitor's top plate, away from the drain. The datasheet tabulates every strap against
the kit's current density. In
pa_autobias the input pair is a common-centroid quad in its own n-well on the tail net, the mirror
is interdigitated (A B B A), the larger device of the constant-gm pair is split on both sides of
the smaller one in wells on its source net, and the six summer units lie side by side with a
dummy at each end. The Miller capacitor sits over the output stage's load devices.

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
| rf_amp | out | V peak | fundamental at RFOUT into 50 ohm, A(Vdd(t - De)) |
| rf_phase | out | deg | drive_phase(t - Dp) + P(Vdd(t - De)) |
| supply_current | out | A | mean current from the envelope supply, I(Vdd(t - De)) |

The table is read at time 0 from the file named by +table=FILE. It starts with the lines
envelope_delay_ps De, phase_delay_ps Dp and points N, followed by N rows of vdd_v amplitude_v
phase_deg supply_a, and lines that start with # are comments. Any malformed table stops the model
with $fatal. The model bench (tools/model_bench.py) writes it from whole-PA transients on the
extracted core at the bench's own corner, on a grid from 0 to 1.1 V in 0.1 V steps. De is the mean
delay of the output amplitude behind a VENV step up and down between 0.5 and 1.0 V. Dp is the mean
delay of the output phase behind the drive's phase for a 30 deg advance and retard of the drive at
Vdd = 0.5 and 1.0 V. The transmitter must align the two paths: the amplitude lags the phase by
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
holds every figure.

## Results

The circuits and layouts have not changed since commit dcc8cdc. The rows on the extracted core, the
model rows and the design prints of the extracted core come from `signoff run signoff/pa.toml` in
`bash .ci/run` on a clean clone of commit 37b5e51, whose model bench measures the phase-path delay
and takes the EVM with the receiver of IEEE 802.11a; every transistor figure of that run equals the
CI run at commit dcc8cdc. The schematic figures come from `signoff sim signoff/pa.toml sweep harm
typ loop startup --schematic` at every corner on a clean clone of commit dcc8cdc. The tables are
written by `tools/results_table.py` from those runs' folders. Every row of the specification is met
at every corner on the extracted core and on the schematic, and so are the project's rows, except
H3 on the schematic at ss_cold. The EVM stretch row is missed at every corner. The model rows were
not run on the schematic, and the typ bench's fine sweep, whose row binds at tt alone, ran at every
corner on the schematic. Every figure signed off before commit d8b87c6 was made with about 35 ohm
in series with the cascode gate (section Drawn core).

Extracted core (pa_stack and pa_autobias from their layouts, the rest from the schematic):

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| output power at 1.1 V (dBm) | >= 8 | 10.72 | 10.82 | 9.21 | 11.45 | 9.80 |
| drain efficiency at 1.1 V (%) | >= 20 | 39.2 | 42.6 | 31.0 | 45.4 | 33.5 |
| drain efficiency at 0.5 V (%), stretch | >= 15 | 31.5 | 32.8 | 21.9 | 39.2 | 25.8 |
| switch peak Vds (V) | <= 1.5 | 1.179 | 1.184 | 1.170 | 1.190 | 1.164 |
| cascode peak Vds (V) | <= 3.6 | 1.96 | 1.84 | 1.51 | 2.24 | 1.72 |
| cascode peak Vgd (V) | <= 3.6 | 1.72 | 1.72 | 1.68 | 1.74 | 1.66 |
| phase spread, 0.5 to 1.1 V (deg) | <= 8 | 2.98 | 1.66 | 3.01 | 4.22 | 5.10 |
| AM error from best line (% of full scale) | <= 5 | 0.20 | 0.24 | 0.27 | 0.16 | 0.28 |
| envelope ratio A(0.5 V)/A(1.1 V) | 0.35 to 0.60 | 0.398 | 0.382 | 0.365 | 0.421 | 0.400 |
| phase spread, fine sweep (deg) | <= 8 | 2.98 |  |  |  |  |
| Vco error, 0.3 to 1.1 V (mV) | <= 30 | 0.63 | 0.33 | 0.80 | 1.13 | 0.55 |
| tracking bandwidth (MHz) | >= 30 | 66.5 | 57.0 | 52.0 | 84.7 | 75.3 |
| phase margin (deg) | >= 55 | 66.0 | 69.2 | 68.7 | 62.4 | 61.7 |
| Vco error after start-up (mV) | <= 30 | 0.19 | 0.06 | 0.35 | 0.66 | 0.28 |
| control-rail current (mA) | <= 3 | 1.45 | 1.13 | 1.45 | 1.51 | 1.84 |
| Vco error from a steady rail (mV), project row | <= 30 | 0.19 | 0.06 | 0.35 | 0.66 | 0.28 |
| VENV current, drive idle (mA), project row | <= 1 | 0.020 | 0.018 | 0.018 | 0.023 | 0.020 |
| model phase against transistors, 0.55 to 1.05 V (deg) | <= 1.5 | 0.06 | 0.04 | 0.06 | 0.07 | 0.08 |
| model efficiency at 0.5 V over that at 1.1 V, project row | >= 0.6 | 0.806 | 0.775 | 0.710 | 0.865 | 0.774 |
| EVM through the model, receiver of IEEE 802.11a (dB), stretch | <= -25 | -22.6 | -20.1 | -19.2 | -23.8 | -21.7 |
| H2 at 1.1 V, one-point bench (dBc), project row | <= -30 | -35.1 | -34.9 | -34.4 | -39.5 | -37.5 |
| H3 at 1.1 V, one-point bench (dBc), project row | <= -30 | -44.2 | -36.1 | -36.4 | -41.0 | -46.1 |

Schematic (transistor rows; the model bench was not run on the schematic):

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| output power at 1.1 V (dBm) | >= 8 | 10.76 | 10.82 | 9.21 | 11.52 | 9.84 |
| drain efficiency at 1.1 V (%) | >= 20 | 38.7 | 41.1 | 30.3 | 44.7 | 33.1 |
| drain efficiency at 0.5 V (%), stretch | >= 15 | 31.3 | 31.9 | 21.8 | 39.1 | 26.4 |
| switch peak Vds (V) | <= 1.5 | 1.191 | 1.195 | 1.179 | 1.203 | 1.172 |
| cascode peak Vds (V) | <= 3.6 | 2.07 | 1.97 | 1.62 | 2.38 | 1.84 |
| cascode peak Vgd (V) | <= 3.6 | 1.73 | 1.73 | 1.69 | 1.73 | 1.65 |
| phase spread, 0.5 to 1.1 V (deg) | <= 8 | 3.80 | 2.38 | 3.90 | 5.31 | 6.63 |
| AM error from best line (% of full scale) | <= 5 | 0.21 | 0.24 | 0.26 | 0.17 | 0.29 |
| envelope ratio A(0.5 V)/A(1.1 V) | 0.35 to 0.60 | 0.397 | 0.381 | 0.366 | 0.420 | 0.402 |
| phase spread, fine sweep (deg) | <= 8 | 3.80 | 2.38 | 3.90 | 5.31 | 6.63 |
| Vco error, 0.3 to 1.1 V (mV) | <= 30 | 0.37 | 0.21 | 0.84 | 0.79 | 0.38 |
| tracking bandwidth (MHz) | >= 30 | 63.2 | 53.1 | 49.1 | 81.5 | 72.8 |
| phase margin (deg) | >= 55 | 71.2 | 74.1 | 73.6 | 67.9 | 67.0 |
| Vco error after start-up (mV) | <= 30 | 0.19 | 0.06 | 0.35 | 0.66 | 0.28 |
| control-rail current (mA) | <= 3 | 1.47 | 1.13 | 1.45 | 1.54 | 1.85 |
| Vco error from a steady rail (mV), project row | <= 30 | 0.19 | 0.06 | 0.35 | 0.66 | 0.28 |
| VENV current, drive idle (mA), project row | <= 1 | 0.020 | 0.018 | 0.018 | 0.023 | 0.020 |
| H2 at 1.1 V, one-point bench (dBc), project row | <= -30 | -34.6 | -33.9 | -33.8 | -39.0 | -37.0 |
| H3 at 1.1 V, one-point bench (dBc), project row | <= -30 | -36.6 | -29.8 | -31.5 | -36.8 | -40.7 |

The control-rail current binds at tt alone; the other corners are printed. The tightest margins on
the extracted core are the envelope ratio at ss_hot (0.365 against 0.35), the drain efficiency at
ss_hot (31.0 %, against the row's 20 % and the project's goal of 30 %), the output power at ss_hot
(9.21 dBm), the output at Vdd = 0 at ff_cold (-25.3 dB) and the phase spread at ff_hot (5.10 deg).
H3 on the schematic at ss_cold is -29.8 dBc, 0.2 dB over the project row's limit, while the
extracted core, which the row judges, gives -36.1 dBc there (doc/design_notes.rst).

### Mismatch

The track bench's Vco error over 30 fixed-seed mismatch samples on the extracted core at tt, from
the same `signoff run` (CI, commit 37b5e51, the same worst sample and figure as at commit dcc8cdc).
The figures at the other corners come from `make corners` on a clean clone of commit dcc8cdc (below).

From `make corners` (1949 s on 8 cores; every row met at every corner but the EVM stretch row):

| corner | samples | worst Vco error (mV) | worst sample | limit |
|---|---|---|---|---|
| tt | 30 | 9.21 | 17 | <= 30 |
| ss_cold | 30 | 9.28 | 17 | <= 30 |
| ss_hot | 30 | 9.97 | 17 | <= 30 |
| ff_cold | 30 | 8.67 | 17 | <= 30 |
| ff_hot | 30 | 9.23 | 17 | <= 30 |

### Design prints

These are printed by the sweep, typ and model benches and judged by no row. Extracted core (the same
`signoff run`):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output at Vdd = 0 against A(1.1 V) (dB) | -26.2 | -28.3 | -27.2 | -25.3 | -26.4 |
| phase at Vdd = 0 (deg) | -143 | 123 | 110 | -77 | -154 |
| phase spread, 0.2 to 1.1 V (deg) | 15.3 |  |  |  |  |
| AM error from a line through zero, 0.5 to 1.1 V (% of full scale) | 4.19 | 5.61 | 6.65 | 2.43 | 3.96 |
| H2 at 1.1 V (dBc) | -35.1 | -34.9 | -34.4 | -39.5 | -37.5 |
| H3 at 1.1 V (dBc) | -44.2 | -36.1 | -36.4 | -41.0 | -46.1 |
| efficiency over all rails at 1.1 V (%) | 21.6 | 25.6 | 18.0 | 23.1 | 19.0 |
| envelope-supply current at 1.1 V (mA) | 28.5 | 26.8 | 25.3 | 29.3 | 27.0 |
| driver-rail power at 1.1 V (mW) | 19.9 | 15.4 | 15.1 | 24.4 | 16.3 |
| control-rail power at 1.1 V (mW) | 4.7 | 3.3 | 4.3 | 5.3 | 5.4 |
| driver-rail ripple at the pins, 1.1 V (mV p-p) | 18 | 12 | 12 | 25 | 18 |
| driver rail at the pins, least (V) | 1.148 | 1.039 | 1.039 | 1.257 | 1.030 |
| driver rail at the pins, greatest (V) | 1.224 | 1.098 | 1.098 | 1.350 | 1.103 |
| M1 Vds at the gate's 10 % point, 1.1 V (V) | 0.91 | 0.82 | 0.83 | 0.98 | 1.01 |
| switch-gate rise, 10 to 90 % (ps) | 63 | 89 | 96 | 44 | 66 |
| switch-gate fall, 90 to 10 % (ps) | 64 | 92 | 98 | 43 | 69 |
| model amplitude against transistors, 0.55 to 1.05 V (% of A(1.1 V)) | 0.03 | 0.02 | 0.05 | 0.02 | 0.03 |
| model phase spread, 0.5 to 1.1 V (deg) | 2.98 | 1.66 | 3.01 | 4.22 | 5.10 |
| model phase spread, 0.2 to 1.1 V (deg) | 15.3 | 11.2 | 15.5 | 17.7 | 20.1 |
| model AM error from best line (% of full scale) | 0.24 | 0.29 | 0.35 | 0.19 | 0.34 |
| model drain efficiency at 0.5 V (%) | 30.3 | 31.8 | 21.3 | 37.5 | 24.9 |
| model drain efficiency at 1.1 V (%) | 37.6 | 41.0 | 30.0 | 43.4 | 32.2 |
| envelope-path delay, step up (ps) | 1605 | 3021 | 3075 | 766 | 1050 |
| envelope-path delay, step down (ps) | 482 | 1110 | 1020 | 202 | 176 |
| envelope-path delay in the model, mean (ps) | 1043 | 2066 | 2047 | 484 | 613 |
| phase-path delay in the model, mean of four steps (ps) | 443 | 510 | 493 | 387 | 444 |
| amplitude behind phase, envelope step up (ps) | 1162 | 2512 | 2582 | 379 | 606 |
| amplitude behind phase, envelope step down (ps) | 38 | 601 | 526 | -185 | -268 |
| EVM, known-data fit of one gain (dB) | -23.7 | -21.1 | -20.4 | -24.9 | -23.1 |
| EVM, AM term (dB) | -24.3 | -20.6 | -19.9 | -28.5 | -25.0 |
| EVM, PM term (dB) | -25.1 | -26.7 | -25.1 | -24.1 | -23.1 |
| EVM, delay term (dB) | -29.3 | -28.0 | -28.0 | -29.5 | -29.5 |
| EVM, clipping alone (dB) | -29.6 | -29.6 | -29.6 | -29.6 | -29.6 |
| EVM behind a static predistortion from the table (dB) | -29.3 | -28.0 | -28.0 | -29.5 | -29.5 |
| EVM behind the best affine map of the envelope (dB) | -27.0 | -27.5 | -26.9 | -25.1 | -25.0 |
| offset of that map at zero envelope (V) | 0.081 | 0.117 | 0.130 | 0.036 | 0.081 |

Schematic (the same schematic runs):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output at Vdd = 0 against A(1.1 V) (dB) | -27.1 | -30.5 | -28.4 | -25.6 | -26.5 |
| phase at Vdd = 0 (deg) | -141 | 128 | 112 | -73 | -151 |
| phase spread, 0.2 to 1.1 V (deg) | 16.3 | 11.5 | 16.1 | 19.8 | 23.4 |
| AM error from a line through zero, 0.5 to 1.1 V (% of full scale) | 4.23 | 5.66 | 6.57 | 2.52 | 3.83 |
| H2 at 1.1 V (dBc) | -34.6 | -33.9 | -33.8 | -39.0 | -37.0 |
| H3 at 1.1 V (dBc) | -36.6 | -29.8 | -31.5 | -36.8 | -40.7 |
| efficiency over all rails at 1.1 V (%) | 21.7 | 25.3 | 17.9 | 23.2 | 19.1 |
| envelope-supply current at 1.1 V (mA) | 29.2 | 27.7 | 25.8 | 30.2 | 27.5 |
| driver-rail power at 1.1 V (mW) | 19.4 | 15.1 | 14.8 | 23.8 | 15.9 |
| control-rail power at 1.1 V (mW) | 4.8 | 3.4 | 4.3 | 5.5 | 5.5 |
| driver-rail ripple at the pins, 1.1 V (mV p-p) | 18 | 12 | 12 | 24 | 17 |
| driver rail at the pins, least (V) | 1.150 | 1.040 | 1.040 | 1.259 | 1.032 |
| driver rail at the pins, greatest (V) | 1.224 | 1.098 | 1.098 | 1.349 | 1.102 |
| M1 Vds at the gate's 10 % point, 1.1 V (V) | 0.91 | 0.81 | 0.82 | 0.99 | 1.02 |
| switch-gate rise, 10 to 90 % (ps) | 61 | 85 | 92 | 42 | 63 |
| switch-gate fall, 90 to 10 % (ps) | 63 | 90 | 95 | 43 | 68 |

The output at Vdd = 0 is drive feedthrough, below -25 dB of A(1.1 V) at every corner. The
efficiency over all rails counts the driver and control rails as well as VENV; it is 21.6 % at tt
on the extracted core, where the first-generation core gave 14.4 %. The AM error against a line
through zero is what the EVM's AM term follows, since the best-line row cannot see the offset of
the amplitude's straight part.

The output phase follows a step of the drive phase 387 to 510 ps later, and the output amplitude
follows a VENV step up 0.77 to 3.08 ns later and a step down 0.18 to 1.11 ns later, so the
amplitude lags the phase by 0.38 to 2.58 ns on a step up. On a step down it lags by 38 to 601 ps
at tt and the slow corners and leads by 185 and 268 ps at ff_cold and ff_hot. The EVM through the
model, taken with the receiver of IEEE 802.11a, is -19.2 to -23.8 dB and 0.9 to 1.4 dB worse than
the known-data fit, because the PA also distorts the long training symbols from which the receiver
takes its channel. The AM term is the largest at tt, ss_cold and ss_hot and the PM term at ff_cold
and ff_hot. Behind the best affine map of the envelope onto Vdd, with an offset of 0.04 to 0.13 V
at zero envelope, the same tables give -25.0 to -27.5 dB, which shows the offset of the amplitude's
straight part as the cause of the AM term. doc/design_notes.rst records three attempts on that
offset in the circuit, none adopted.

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
| summer weights swapped | circuits/pa_autobias.sp, layout/pa_autobias.tcl | make extract | start-up and, through the model, the back-off efficiency row at four of the five corners (signoff/pa.toml), DC Vco error (signoff/pa_autobias.toml) |
| bypass bottom plate off VSS | layout/pa_stack.tcl | make layout | LVS (signoff/pa_stack.toml) |
| trap capacitor drawn at twice its value | circuits/pa_loadnet.sp | none | h3 at every corner, harm bench (signoff/pa.toml) |

The control-circuit faults patch the schematic and the layout script together, because the whole PA
is simulated from the extracted layout. Their build remakes the extraction as well as the layout.
pa_loadnet is not drawn, so the filter fault patches its schematic alone and needs no build. With the
trap capacitor at 1.23 pF the trap resonates at 4.78 GHz, and H3 at RFOUT rises to -19.9 to -23.3 dBc
at the five corners on the extracted core (-36.1 to -46.1 dBc without the fault; CI at commit
37b5e51). With the Miller capacitor returned to VSS the phase margin is -1.1 to 7.0 deg.

The summer fault has two entries in signoff/pa.toml. Its second moves a figure of the model: with the
weights swapped the cascode gate sits 0.45 V high at Vdd = 0.5 V, and the model's drain efficiency
at 0.5 V falls to 0.519 to 0.596 of that at 1.1 V at tt, ss_hot, ff_cold and ff_hot, under the
project row's 0.6, and to 0.66 at ss_cold (0.71 to 0.87 without the fault; CI at commit 37b5e51).

## Open items

signoff/pending lists what stays open, and `.ci/run` prints it: the EVM stretch row, missed at every
corner with the receiver of IEEE 802.11a; the IP's MIM area against a quarter of the chip's
recommended total; two design prints of the sweep bench that cannot be measured as it stands; the 'tool:' row
on the kit's wire resistor; H3 on the schematic at ss_cold; and the drawn driver, capacitor network,
assembled core and power-down mode, which are not built yet. doc/datasheet.rst is the reference
manual with every figure, its source and its run. doc/design_review.rst holds the reviews of the
plan, and doc/design_notes.rst the failures met while building the circuit, the layout, the model
and the EVM, the attempts on rows that missed, and the runs at the corner crossings.

## CI time

`bash .ci/run` on a clean clone of commit 37b5e51 beside the shared folder, with an empty HOME and
CI=true, took 1241 s on 8 cores. The 379 measurement and model tests took 114 s, among them every
model test in Icarus and in Verilator. `signoff run signoff/pa.toml` spent 653 s on its rows and
434 s on its four faults, and the layout, the extraction and the two drawn blocks' configurations
took the rest. The critical path is the model bench: it runs at every corner among the rows and
again at every corner in the summer fault's second entry, and the faults run two corners at a time.
Its two drive-phase runs and the EVM's twelve model runs of 256,000 samples, which run in Verilator,
brought its own CPU time to 352 to 402 s a corner in that run. On the same circuits, commit dcc8cdc
took 947 s and commit 758a002 1179 s.

CPU time of each bench and corner, on one core each, from `make corners` on a clean clone of commit
dcc8cdc (build/corners/times.txt; extracted core), before the model bench gained its drive-phase runs
and the standard receiver:

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| sweep | 176 | 163 | 169 | 195 | 180 |
| harm | 17 | 25 | 20 | 23 | 18 |
| typ | 295 |  |  |  |  |
| loop | 6 | 8 | 6 | 6 | 6 |
| startup | 13 | 15 | 14 | 16 | 12 |
| model | 375 | 345 | 343 | 368 | 362 |
| track | 1371 | 1370 | 1355 | 1518 | 1326 |

The track bench's figure is its 30 samples, run one after another; the model bench's holds its
ngspice runs and the EVM's model runs, one at a time. The whole of `make corners` took 1949 s
on 8 cores.

The first-generation CI took 1617 s (commit 3fe2634). Three changes keep the second generation
inside 30 minutes although M2 is now 16 instances, which costs about 1.35 times the CPU of every
whole-PA transient: every envelope point of the sweep, typ, harmonic and model benches stops at
32 ns instead of 44 ns, and the harmonic rows and their fault use a one-point bench.
`make corners` is not part of CI.
