.subckt pa_loadnet D X RFOUT VENV VSS

* drain shunt
XCSH D VSS cap_cmim w=10.6u l=10.6u ; 0.17 pf on top of the stack's own drain charge

* series capacitor
XC0 X RFOUT cap_cmim w=33.8u l=33.8u ; 1.72 pf, -36 ohm against l0's +30 ohm

* envelope supply decoupling
XCD1 VENV VSS cap_cmim w=57.7u l=57.7u ; eight 5 pf units take the feed coil's rf current
XCD2 VENV VSS cap_cmim w=57.7u l=57.7u
XCD3 VENV VSS cap_cmim w=57.7u l=57.7u
XCD4 VENV VSS cap_cmim w=57.7u l=57.7u
XCD5 VENV VSS cap_cmim w=57.7u l=57.7u
XCD6 VENV VSS cap_cmim w=57.7u l=57.7u
XCD7 VENV VSS cap_cmim w=57.7u l=57.7u
XCD8 VENV VSS cap_cmim w=57.7u l=57.7u
.ends pa_loadnet
