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
                          |             D--L0--X--C0-- RFOUT (50 ohm)   Miller op-amp,
                          |             |                  |             summer gain 1.5
                          |   [pa_stack]+--Csh             VDDH (3.0..3.6 V)
                          +---G  M2 hv cascode, gate VCO <----- VCO (op-amp output)
                                 M1 lv switch        |    +---> FB (top of the divider)
                                                   Cbyp 5 pF   VCO and FB join at the gate
 pa_outnet: Lp, L0 (Q = 10)     pa_loadnet: Csh, C0, VENV decoupling (cap_cmim)
```

RFIN idles low. The driver has an even number of inverters, so an idle drive leaves the switch off.
VDDH must be present whenever VENV is above 0.3 V.

## Blocks

| block | file | ports | contents |
|---|---|---|---|
| pa_driver | circuits/pa_driver.sp | IN OUT VDRV VSS | six sg13_lv inverters, stage 5 skewed for a 56 % switch-gate duty, last stage sized for the switch and the coupling capacitor, 38 pF of VDRV decoupling |
| pa_stack | circuits/pa_stack.sp | D G S VCO VSS | M1 sg13_lv 950/0.13 um, M2 sg13_hv 830/0.45 um, 5 pF cap_cmim bypass on VCO, 1.72 pF from G to VCO, 1.21 pF from S to VSS |
| pa_autobias | circuits/pa_autobias.sp | VENV VC VCO FB VDDH VSS | constant-gm bias with start-up, PMOS-input two-stage Miller op-amp, summer of six 3 by 57 um rppd units |
| pa_loadnet | circuits/pa_loadnet.sp | D X RFOUT VENV VSS | Csh, C0 and 40 pF of VENV decoupling, all cap_cmim |
| pa_outnet | circuits/pa_outnet.sp | VENV D X | coils Lp and L0 as series L and R with Q = 10 at 2.6 GHz |

circuits/pa_top.sp joins the blocks (VCO and FB at the cascode gate) and is included by every bench.

## Results

All figures are from the schematic (kit models, junction areas from the kit's wrappers, estimated
wire loads), made by `signoff sim signoff/pa.toml BENCH --corner CORNER` on the circuits of the
commit that adds the coupled cascode gate. The track row is the worst of 30 fixed-seed mismatch
samples at tt (`--samples 30`). Every transistor row is met at every corner. The model rows (phase
agreement and EVM) have no bench yet.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| output power at 1.1 V (dBm) | >= 8 | 9.48 | 9.63 | 8.18 | 10.29 | 8.60 | sweep |
| drain efficiency at 1.1 V (%) | >= 20 | 28.4 | 32.9 | 24.8 | 31.5 | 23.4 | sweep |
| drain efficiency at 0.5 V (%), stretch | >= 15 | 22.5 | 26.2 | 17.4 | 26.6 | 16.5 | sweep |
| switch peak Vds (V) | <= 1.5 | 1.26 | 1.18 | 1.17 | 1.40 | 1.29 | sweep |
| cascode peak Vds (V) | <= 3.6 | 1.23 | 1.10 | 1.06 | 1.31 | 1.17 | sweep |
| cascode peak Vgd (V) | <= 3.6 | 1.72 | 1.72 | 1.65 | 1.77 | 1.64 | sweep |
| phase spread, 0.5 to 1.1 V (deg) | <= 8 | 5.95 | 4.39 | 4.52 | 7.43 | 6.18 | sweep |
| AM error from best line (% of full scale) | <= 5 | 0.36 | 0.15 | 0.53 | 0.28 | 0.48 | sweep |
| envelope ratio A(0.5 V)/A(1.1 V) | 0.35 to 0.60 | 0.392 | 0.383 | 0.364 | 0.413 | 0.382 | sweep |
| phase spread, fine sweep (deg) | <= 8 | 5.95 | | | | | typ |
| Vco error, 0.3 to 1.1 V (mV) | <= 30 | 0.13 | 0.25 | 0.89 | 0.56 | 0.22 | sweep |
| Vco error with mismatch (mV) | <= 30 | 8.76 | | | | | track |
| tracking bandwidth (MHz) | >= 30 | 63.9 | 54.2 | 49.8 | 82.3 | 73.4 | loop |
| phase margin (deg) | >= 55 | 70.9 | 73.7 | 73.2 | 67.6 | 66.7 | loop |
| Vco error after start-up (mV) | <= 30 | 0.19 | 0.06 | 0.35 | 0.66 | 0.28 | startup |
| control-rail current (mA) | <= 3 | 1.48 | | | | | sweep |
| Vco error after start-up from steady rails (mV), project row | <= 30 | 0.19 | 0.06 | 0.35 | 0.66 | 0.28 | startup |
| VENV current with the drive idle (mA), project row | <= 1 | 0.020 | 0.018 | 0.018 | 0.022 | 0.019 | startup |

The tightest margins are the output power at ss_hot (0.18 dB), the phase spread at ff_cold
(0.57 deg), the envelope ratio at ss_hot (0.014) and the efficiency at ff_hot.

Printed for design and not judged (sweep bench): switch-gate edges of 45 and 46 ps at tt and 68 and
71 ps at ss_hot, and a driver-rail power of 29.6 mW at tt and 37.3 mW at ff_cold. The driver
charges the coupling capacitor as well as the switch gate, and this power is outside the drain
efficiency, which is taken on VENV alone. The VENV current with the drive idle is -20 uA at tt
(the summer's current back into the envelope source).

One sweep point takes about 14 s on one thread (a tt sweep of nine points took 124 s). The whole of
`.ci/run` on a clean clone took 6.1 minutes on 8 cores (30 CPU minutes), with the 30 mismatch
samples and both planted faults, before the coupled cascode gate was added.

## Use

On a fresh machine, from the project's root:

```
make typ     # fine sweep at tt, amplitude and phase from 0 to 1.1 V
make test    # measurement tests, then signoff run on every configuration in signoff/
```

`make corners` runs every bench at every corner. `bash .ci/run` installs the Python packages, prints
signoff/pending and runs `make test`.

The tools needed are ngspice 45, Python 3 with NumPy and pytest, the IHP SG13G2 kit under
$PDK_ROOT, and `signoff`, the sign-off command. Its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

## Faults

Two circuit faults are planted by signoff in a copy of the project, each from a patch in
tests/faults/: the Miller capacitor returned to VSS must fail the phase-margin row, and the summer's
weights swapped must fail the start-up row. The layout fault waits for the drawn core.

## Open items

signoff/pending lists every part of the specification not built yet: the model and EVM benches, the
drawn core, the layout fault and the datasheet, and two design prints of the sweep bench that
cannot be measured as it stands. `.ci/run` prints it. doc/design_review.rst holds the review of the plan, and
doc/design_notes.rst the failures met while building the circuit, the attempts on the rows that
missed in the first cut, and the runs at the crossings of passives against transistors.
