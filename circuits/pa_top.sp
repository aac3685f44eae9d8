.subckt pa_top RFIN RFOUT VENV VC VDDH VDRV VSS EN
Xdriver RFIN GD VDRV VSS EN pa_driver
Xstack D G S VCO VSS pa_stack
Xbias VENV VC VCO FB VDDH VSS VDRV EN pa_autobias
Xload D X RFOUT VENV VSS TRAP pa_loadnet
Xcoils VENV D X RFOUT TRAP pa_outnet

* wire loads between the blocks
RG GD G 0.3 tc1=3.53e-3
XCG G VSS cparasitic c=25f
RFB VCO FB 2 tc1=3.53e-3
XCFB FB VSS cparasitic c=15f
XCD D VSS cparasitic c=30f
XCEN EN VSS cparasitic c=10f
.ends pa_top
