.subckt pa_loadnet D X RFOUT VENV VSS TRAP

* drain shunt
XCSH D VSS cap_cmim w=6.2u l=6.2u ; 0.06 pf, the stack brings nearly all of the shunt charge

* 2f0 tank across l0
XCP D X cap_cmim w=20.6u l=20.6u ; 0.64 pf, with l0 at 4.97 ghz, below 2f0 because the ff corners draw the most h2

* series capacitor
XC0 X RFOUT cap_cmim w=34.1u l=34.1u ; 1.75 pf, sets the drain load at f0 with l0 and the trap

* trap capacitor
XC2 TRAP VSS cap_cmim w=20.2u l=20.2u ; 0.615 pf, with l2 at 6.76 ghz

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
