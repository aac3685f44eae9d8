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
| pa_driver | circuits/pa_driver.sp | IN OUT VDRV VSS | six sg13_lv inverters, stage 5 skewed for a 56 % switch-gate duty, last stage sized for the switch and the coupling capacitor, 154 pF of VDRV decoupling | no |
| pa_stack | circuits/pa_stack.sp | D G S VCO VSS | M1 sg13_lv 950/0.13 um, M2 sg13_hv 830/0.45 um, 5 pF cap_cmim bypass on VCO, 1.72 pF from G to VCO, 1.21 pF from S to VSS | layout/pa_stack.tcl |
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
sweep bench's 1.1 V point run alone, which prints the same H2 and H3 as the sweep. The figures below
are from `signoff sim signoff/pa.toml harm --schematic` on the circuits of commit 6094057, the coil
tolerance from copies of pa_outnet with every coil scaled, and the unfiltered network from commit
75ea831.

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
| pa_stack | 8953 um2 | 136.5 by 65.6 um | 781 fF | stack resistance at Vdd = 0.5 V, 10.15 ohm at ss_hot (at most 15) |
| pa_autobias | 7432 um2 | 85.8 by 86.6 um | 732 fF | DC Vco error alone, 0.89 mV at ff_cold (at most 30) |

In pa_stack, M2 lies above M1 with the drain strap on Metal3 to Metal5 along the top edge, the S
strap joins M2's source to M1's drain through a Metal4 bridge, and M1's source strap carries VSS.
The G bus runs on Metal3 under M1 straight to the coupling capacitor, so it never passes the drain
(0.01 fF from G to D in the extraction). The bypass units sit beside M2's gate column. In
pa_autobias the input pair is a common-centroid quad in its own n-well on the tail net, the mirror
is interdigitated (A B B A), the larger device of the constant-gm pair is split on both sides of
the smaller one in wells on its source net, and the six summer units lie side by side with a
dummy at each end. The Miller capacitor sits over the output stage's load devices.

![pa_stack](doc/pa_stack_layout.png)

![pa_autobias](doc/pa_autobias_layout.png)

The pictures are made by `$PYTHON_EXE tools/layout_png.py build/layout/CELL.gds CELL doc/CELL_layout.png`.

Each drawn block has a configuration of kind analog (signoff/pa_stack.toml, signoff/pa_autobias.toml)
with the PA's five corners, DRC, LVS, its own row on the extracted block and, for pa_stack, the layout
fault. Both end in SIGNOFF PASS. signoff/pa.toml simulates the whole PA on the extracted core.
Magic writes every gate finger as a transistor of its own, which is six times slower to simulate and
differs from the kit's multi-finger device (doc/design_notes.rst), so `make extract` joins each
transistor's fingers into one instance with tools/merge_fingers.py and keeps every extracted
capacitor, and signoff/pa.toml names that netlist as the extraction of each drawn cell.

## Model

model/pa_model.sv is a real-number SystemVerilog model of the whole PA for system simulation. It
holds a table of the output amplitude, its phase against the drive and the envelope-supply current
against Vdd, interpolates linearly between the table's points and delays the envelope path:

| port | direction | unit | meaning |
|---|---|---|---|
| venv | in | V | envelope supply Vdd, held at the table's ends outside it |
| drive_phase | in | deg | phase of the switch drive |
| rf_amp | out | V peak | fundamental at RFOUT into 50 ohm, A(Vdd(t - delay)) |
| rf_phase | out | deg | drive_phase + P(Vdd(t - delay)) |
| supply_current | out | A | mean current from the envelope supply, I(Vdd(t - delay)) |

The table is read at time 0 from the file named by +table=FILE. It is written by the model bench
(tools/model_bench.py) from whole-PA transients on the extracted core at the bench's own corner, on
a grid from 0 to 1.1 V in 0.1 V steps, and its delay is the mean delay of the output amplitude
behind a VENV step up and down between 0.5 and 1.0 V. Any malformed table stops the model with
$fatal. The model runs in Icarus Verilog 13 (`iverilog -g2012`). Verilator 5.046 builds it but
stops while reading the table, because its $sscanf counts fields differently
(doc/design_notes.rst), so the model is not supported in Verilator. model/pa_model_tb.sv is the
stream testbench that the EVM and the model bench use, and tools/pa_model_run.py runs it.

The model bench compares the model with transistor runs off the grid (0.55 to 1.05 V), prints the
model's own phase spread, AM error and efficiency at 0.5 and 1.1 V, and passes an 802.11a-style
16-QAM OFDM signal (52 carriers in 20 MHz, 200 symbols with a cyclic prefix, eight-fold
oversampled, seed 1) through the model (tools/pa_evm.py). The envelope is clipped 6 dB above its
RMS level, the clip level maps to Vdd = 1.1 V, and the phase drives the switch. The receiver fits
one complex gain over all used carriers. The EVM is split into AM, PM and delay terms, each a model
run with that impairment alone and each including the clipping, and the clipping alone. The
datasheet (doc/datasheet.rst) holds every figure.

## Results

All figures below were made on the circuits and layouts of commit f705345. Later commits split the
cascode into 16 instances and add the output filter, whose figures are in its own section. The rows
on the extracted core and the model rows come from `signoff run signoff/pa.toml` at commit 5f8a2b2,
and the schematic rows from `signoff sim signoff/pa.toml BENCH --corner CORNER --schematic` at commit
f705345. The tables are written by `tools/results_table.py` from those runs' folders. Every row of the specification that
has a bench is met at every corner on the extracted core, and every transistor row on the schematic
as well, except the stretch row on the EVM, which is missed at every corner. The model rows were
not run on the schematic. The Vco error with mismatch has its own table below.

Extracted core (pa_stack and pa_autobias from their layouts, the rest from the schematic):

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| output power at 1.1 V (dBm) | >= 8 | 9.69 | 9.92 | 8.44 | 10.47 | 8.79 |
| drain efficiency at 1.1 V (%) | >= 20 | 28.6 | 33.4 | 25.1 | 31.6 | 23.4 |
| drain efficiency at 0.5 V (%), stretch | >= 15 | 22.9 | 26.8 | 17.7 | 26.8 | 16.4 |
| switch peak Vds (V) | <= 1.5 | 1.268 | 1.188 | 1.148 | 1.406 | 1.292 |
| cascode peak Vds (V) | <= 3.6 | 1.20 | 1.18 | 1.09 | 1.24 | 1.17 |
| cascode peak Vgd (V) | <= 3.6 | 1.71 | 1.71 | 1.65 | 1.76 | 1.63 |
| phase spread, 0.5 to 1.1 V (deg) | <= 8 | 4.00 | 2.26 | 2.19 | 5.77 | 4.13 |
| AM error from best line (% of full scale) | <= 5 | 0.37 | 0.16 | 0.56 | 0.29 | 0.48 |
| envelope ratio A(0.5 V)/A(1.1 V) | 0.35 to 0.60 | 0.390 | 0.380 | 0.361 | 0.410 | 0.378 |
| phase spread, fine sweep (deg) | <= 8 | 4.00 |  |  |  |  |
| Vco error, 0.3 to 1.1 V (mV) | <= 30 | 0.56 | 0.22 | 0.75 | 0.96 | 0.38 |
| tracking bandwidth (MHz) | >= 30 | 64.4 | 54.8 | 50.3 | 82.5 | 73.6 |
| phase margin (deg) | >= 55 | 70.4 | 73.1 | 72.6 | 67.3 | 66.3 |
| Vco error after start-up (mV) | <= 30 | 0.19 | 0.06 | 0.35 | 0.66 | 0.28 |
| control-rail current (mA) | <= 3 | 1.34 | 1.08 | 1.42 | 1.35 | 1.77 |
| Vco error from a steady rail (mV), project row | <= 30 | 0.19 | 0.06 | 0.35 | 0.66 | 0.28 |
| VENV current, drive idle (mA), project row | <= 1 | 0.020 | 0.018 | 0.018 | 0.022 | 0.019 |
| model phase against transistors, 0.55 to 1.05 V (deg) | <= 1.5 | 0.05 | 0.02 | 0.04 | 0.05 | 0.06 |
| model efficiency at 0.5 V over that at 1.1 V, project row | >= 0.6 | 0.801 | 0.805 | 0.705 | 0.849 | 0.702 |
| EVM through the model (dB), stretch | <= -25 | -23.6 | -22.2 | -21.4 | -24.1 | -22.5 |

Schematic:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| output power at 1.1 V (dBm) | >= 8 | 9.65 | 9.81 | 8.37 | 10.45 | 8.80 |
| drain efficiency at 1.1 V (%) | >= 20 | 28.5 | 32.7 | 24.8 | 31.7 | 23.7 |
| drain efficiency at 0.5 V (%), stretch | >= 15 | 22.4 | 25.6 | 17.1 | 26.7 | 16.6 |
| switch peak Vds (V) | <= 1.5 | 1.290 | 1.207 | 1.170 | 1.432 | 1.311 |
| cascode peak Vds (V) | <= 3.6 | 1.26 | 1.24 | 1.13 | 1.32 | 1.21 |
| cascode peak Vgd (V) | <= 3.6 | 1.71 | 1.71 | 1.65 | 1.76 | 1.64 |
| phase spread, 0.5 to 1.1 V (deg) | <= 8 | 5.72 | 4.00 | 4.17 | 7.27 | 5.96 |
| AM error from best line (% of full scale) | <= 5 | 0.37 | 0.14 | 0.55 | 0.29 | 0.48 |
| envelope ratio A(0.5 V)/A(1.1 V) | 0.35 to 0.60 | 0.389 | 0.378 | 0.359 | 0.411 | 0.379 |
| phase spread, fine sweep (deg) | <= 8 | 5.72 |  |  |  |  |
| Vco error, 0.3 to 1.1 V (mV) | <= 30 | 0.17 | 0.23 | 0.88 | 0.64 | 0.24 |
| tracking bandwidth (MHz) | >= 30 | 63.4 | 53.6 | 49.3 | 81.7 | 72.9 |
| phase margin (deg) | >= 55 | 71.3 | 74.2 | 73.7 | 68.1 | 67.1 |
| Vco error after start-up (mV) | <= 30 | 0.19 | 0.06 | 0.35 | 0.66 | 0.28 |
| control-rail current (mA) | <= 3 | 1.47 | 1.13 | 1.45 | 1.51 | 1.85 |
| Vco error from a steady rail (mV), project row | <= 30 | 0.19 | 0.06 | 0.35 | 0.66 | 0.28 |
| VENV current, drive idle (mA), project row | <= 1 | 0.020 | 0.018 | 0.018 | 0.022 | 0.019 |

The control-rail current binds at tt alone; the other corners are printed. The tightest margins on
the extracted core are the output power at ss_hot (0.44 dB), the efficiency at ff_hot (3.4 points),
the envelope ratio at ss_hot (0.011) and the switch peak at ff_cold (94 mV).

### Mismatch

The track bench's Vco error over 30 fixed-seed mismatch samples on the extracted core at each of the
five corners, from `make corners` on a clean clone of commit 0136c9d (the whole target took 2158 s on
8 cores, 197 CPU minutes, of which the 150 track samples took most). The 30 samples at tt agree with
those of `signoff run signoff/pa.toml`, which draws them at tt alone. The same seed is the worst at
every corner.

| corner | samples | worst Vco error (mV) | worst sample | limit |
|---|---|---|---|---|
| tt | 30 | 6.64 | 28 | <= 30 |
| ss_cold | 30 | 5.95 | 28 | <= 30 |
| ss_hot | 30 | 6.35 | 28 | <= 30 |
| ff_cold | 30 | 6.34 | 28 | <= 30 |
| ff_hot | 30 | 6.78 | 28 | <= 30 |

### Design prints

These are printed by the sweep, typ and model benches and judged by no row. Extracted core:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output at Vdd = 0 against A(1.1 V) (dB) | -26.1 | -28.1 | -26.6 | -25.3 | -25.9 |
| phase at Vdd = 0 (deg) | -157 | 121 | 106 | -95 | -176 |
| phase spread, 0.2 to 1.1 V (deg) | 14.9 |  |  |  |  |
| H2 at 1.1 V (dBc) | -10.7 | -12.9 | -12.7 | -10.2 | -11.0 |
| H3 at 1.1 V (dBc) | -26.7 | -32.4 | -28.7 | -24.4 | -20.8 |
| efficiency over all rails at 1.1 V (%) | 14.4 | 18.4 | 13.3 | 14.9 | 12.5 |
| driver-rail power at 1.1 V (mW) | 27.8 | 20.7 | 20.3 | 34.9 | 23.0 |
| control-rail power at 1.1 V (mW) | 4.4 | 3.2 | 4.2 | 4.7 | 5.2 |
| driver-rail ripple at the pins, 1.1 V (mV p-p) | 23 | 16 | 15 | 32 | 22 |
| driver rail at the pins, least (V) | 1.131 | 1.027 | 1.028 | 1.234 | 1.013 |
| driver rail at the pins, greatest (V) | 1.230 | 1.102 | 1.102 | 1.357 | 1.108 |
| M1 Vds at the gate's 10 % point, 1.1 V (V) | 1.15 | 1.07 | 1.03 | 1.27 | 1.23 |
| switch-gate rise, 10 to 90 % (ps) | 45 | 63 | 68 | 32 | 48 |
| switch-gate fall, 90 to 10 % (ps) | 45 | 66 | 70 | 31 | 49 |
| model amplitude against transistors, 0.55 to 1.05 V (% of A(1.1 V)) | 0.04 | 0.03 | 0.07 | 0.03 | 0.05 |
| model phase spread, 0.5 to 1.1 V (deg) | 4.00 | 2.26 | 2.19 | 5.77 | 4.13 |
| model phase spread, 0.2 to 1.1 V (deg) | 14.9 | 8.8 | 12.0 | 18.6 | 16.8 |
| model AM error from best line (% of full scale) | 0.44 | 0.20 | 0.68 | 0.34 | 0.57 |
| model drain efficiency at 0.5 V (%) | 22.2 | 26.1 | 17.2 | 25.9 | 15.9 |
| model drain efficiency at 1.1 V (%) | 27.7 | 32.4 | 24.4 | 30.5 | 22.7 |
| envelope-path delay, step up (ps) | 1563 | 2887 | 2491 | 915 | 862 |
| envelope-path delay, step down (ps) | 220 | 781 | 546 | 67 | 153 |
| envelope-path delay in the model, mean (ps) | 892 | 1834 | 1518 | 491 | 507 |
| EVM, AM term (dB) | -25.5 | -23.4 | -22.4 | -28.3 | -24.0 |
| EVM, PM term (dB) | -26.4 | -28.6 | -27.8 | -24.8 | -25.8 |
| EVM, delay term (dB) | -29.5 | -27.3 | -28.0 | -30.2 | -30.2 |
| EVM, clipping alone (dB) | -30.5 | -30.5 | -30.5 | -30.5 | -30.5 |
| EVM behind a static predistortion from the table (dB) | -29.5 | -27.2 | -28.0 | -30.2 | -30.2 |
| model bench CPU time (s) | 538 | 518 | 516 | 595 | 529 |

Schematic:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output at Vdd = 0 against A(1.1 V) (dB) | -25.6 | -29.0 | -26.7 | -24.2 | -24.8 |
| phase at Vdd = 0 (deg) | -163 | 116 | 100 | -97 | -178 |
| phase spread, 0.2 to 1.1 V (deg) | 19.5 |  |  |  |  |
| H2 at 1.1 V (dBc) | -11.0 | -13.6 | -13.2 | -10.5 | -11.1 |
| H3 at 1.1 V (dBc) | -30.4 | -25.1 | -28.1 | -28.6 | -22.5 |
| efficiency over all rails at 1.1 V (%) | 13.9 | 17.7 | 12.9 | 14.4 | 12.3 |
| driver-rail power at 1.1 V (mW) | 29.0 | 21.5 | 21.1 | 36.6 | 24.1 |
| control-rail power at 1.1 V (mW) | 4.8 | 3.4 | 4.3 | 5.4 | 5.5 |
| driver-rail ripple at the pins, 1.1 V (mV p-p) | 24 | 17 | 16 | 34 | 24 |
| driver rail at the pins, least (V) | 1.127 | 1.025 | 1.026 | 1.230 | 1.009 |
| driver rail at the pins, greatest (V) | 1.232 | 1.103 | 1.103 | 1.359 | 1.109 |
| M1 Vds at the gate's 10 % point, 1.1 V (V) | 1.15 | 1.07 | 1.03 | 1.27 | 1.23 |
| switch-gate rise, 10 to 90 % (ps) | 48 | 67 | 72 | 34 | 51 |
| switch-gate fall, 90 to 10 % (ps) | 47 | 70 | 74 | 33 | 52 |

The output at Vdd = 0 is drive feedthrough. On the extracted core it stays below -25 dB of A(1.1 V)
at every corner and is lower than on the schematic at tt, ff_cold and ff_hot, but 0.9 dB higher at
ss_cold and 0.1 dB higher at ss_hot (doc/design_notes.rst). The efficiency over all rails counts the driver and control rails as well as VENV,
and the driver rail draws more than the PA delivers. The H2 and H3 figures of these tables predate the
output filter (section Output filter).

One sweep point takes about 22 s on one thread (tt, schematic: 221 s for the ten points).

## Use

On a fresh machine, from the project's root:

```
make layout    # the drawn core, build/layout/{cell}.gds
make extract   # signoff extract on both cells, and the fingers joined for the whole-PA runs
make typ       # fine sweep at tt, amplitude and phase from 0 to 1.1 V
make corners   # every bench at every corner, and 30 mismatch samples at each of the five corners
make model     # the model's table at tt (build/model/spec/model/tt/table.txt) and its agreement check
make evm       # 16-QAM OFDM through the model of that table, with its AM, PM and delay terms
make fixedbias # reference run with the control circuit replaced by a fixed source, at tt and ss_cold
make plots     # the datasheet plots, from the model tables of the last signoff run
make test      # measurement tests, layout, extraction, then signoff run on every configuration
```

make model runs the model bench through `signoff sim` at tt alone, six ngspice runs at a time
(MODEL_JOBS), outside `signoff run`. make evm uses the table of an earlier make model as it stands,
and runs make model first when there is none.

`bash .ci/run` installs the system and Python packages, prints signoff/pending and runs `make test`.

The tools needed are ngspice 45, Magic, Netgen, KLayout, Icarus Verilog 13 or newer, Python 3 with
NumPy, matplotlib and pytest, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off
command. Its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

## Faults

Each fault is planted by signoff in a copy of the project from a patch in tests/faults/.

| fault | patches | build | must fail |
|---|---|---|---|
| Miller capacitor returned to VSS | circuits/pa_autobias.sp, layout/pa_autobias.tcl | make extract | phase margin (signoff/pa.toml) |
| summer weights swapped | circuits/pa_autobias.sp, layout/pa_autobias.tcl | make extract | start-up and, through the model, the back-off efficiency row at every corner (signoff/pa.toml), DC Vco error (signoff/pa_autobias.toml) |
| bypass bottom plate off VSS | layout/pa_stack.tcl | make layout | LVS (signoff/pa_stack.toml) |
| trap capacitor drawn at twice its value | circuits/pa_loadnet.sp | none | h3 at every corner, harm bench (signoff/pa.toml) |

The control-circuit faults patch the schematic and the layout script together, because the whole PA
is simulated from the extracted layout. Their build remakes the extraction as well as the layout.
pa_loadnet is not drawn, so the filter fault patches its schematic alone and needs no build. With the
trap capacitor at 1.23 pF the trap resonates at 4.78 GHz, and H3 at RFOUT rises to -19.3 to -20.3 dBc
at the five corners on the extracted core (-33.7 to -40.9 dBc without the fault). The fault's check
took 40 and 44 s for the five corners, run as two halves of three and two corners, 177 CPU seconds
in all (`signoff run --only faults` at commit 6094057 on a copy whose configuration held only the
harm bench, the h3 row and this fault).

The summer fault has two entries in signoff/pa.toml. Its second moves a figure of the model: with the
weights swapped the cascode gate sits 0.45 V high at Vdd = 0.5 V, and the model's drain efficiency
at 0.5 V falls to 0.49 to 0.54 of that at 1.1 V, under the project row's 0.6 (0.70 to 0.85 without
the fault).

## Open items

signoff/pending lists what stays open, and `.ci/run` prints it: the EVM stretch row, missed at every
corner with its three attempts in doc/design_notes.rst, two design prints of the sweep bench that
cannot be measured as it stands, and the 'tool:' row on the kit's wire resistor. doc/datasheet.rst
is the reference manual with every figure, its source and its run. doc/design_review.rst holds the
reviews of the plan, and doc/design_notes.rst the failures met while building the circuit, the
layout, the model and the EVM, the attempts on rows that missed, and the runs at the corner
crossings and the kit's sf and fs corners.

## CI time

`bash .ci/run` on a clean clone of commit 3fe2634, with an empty HOME, took 1617 s on 8 cores. The
measurement tests took 89 s, and `signoff run signoff/pa.toml` spent 986 s on its rows and 490 s
on its three faults, most of it the model bench at every corner (657 to 748 CPU seconds a corner
among the rows, 479 to 605 s in the summer fault's run). The layout, the extraction and the two
drawn blocks' configurations take the rest. A whole `signoff run signoff/pa.toml` took 165 CPU
minutes (commit 5f8a2b2, with two model runs at a time, where the model bench took 516 to 595 CPU
seconds a corner). `make corners` is not part of CI.

The harm bench adds 16 to 18 CPU seconds a corner on the schematic and 19 to 21 s on the extracted
core to the rows, and the filter fault reruns it at every corner (commit 6094057). The sweep bench
with the filter took 147 to 176 CPU seconds a corner on the schematic. CI was not re-timed with the
filter.
