.subckt pa_loadnet D X RFOUT VENV VSS

* drain shunt
XCSH D VSS cap_cmim w=6.2u l=6.2u ; 0.06 pf, the stack brings nearly all of the shunt charge

* series capacitor
XC0 X RFOUT cap_cmim w=46.9u l=46.9u ; 3.30 pf, with l0 a slightly capacitive series branch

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
