* Review case for dsm_integrator1: ideal switched-capacitor integrator around dsm_ota
* Per side CS = 0.4 pF behind 2 kOhm bottom-plate switches, CI = 2.5 pF, 0.3 pF of load on each output.
* An ideal continuous CMFB drives the OTA's CMFB input at v(REPLICA) + cmfb_gain*(output common mode - VCM),
* clamped to the supply. Without the clamp a gain of 4 oscillates without bound and ngspice stalls.
* Set the gain by a later global .param cmfb_gain, which a .param inside the subcircuit would shadow.
.param cmfb_gain=1
.subckt dsm_integrator1 INP INN OUTP OUTN X2P X2N VREFP VREFN VCM VCMI IBIAS P1 P1_B P1E P2 P2_B P2E
+ P2D P2D_B P2DB P2DB_B P1Z P1Z_B VDDA VSS
* Switch at half of the corner's supply, 10 Ohm on the top plates
.model bottom sw vt={vdd/2} vh=0 ron=2k roff=1e12
.model top sw vt={vdd/2} vh=0 ron=10 roff=1e12
* OTA: the P side sums into INN, so CI runs from INN to OUTP
XOTA SUMP SUMN OUTP OUTN CMG REPLICA IBIAS VDDA VSS dsm_ota
* side P: bottom-plate sampling of INP, DAC, top plate and summing node
sinp INP BOTTOMP P1 VSS bottom
srefpp VREFP BOTTOMP P2D VSS bottom
srefnp VREFN BOTTOMP P2DB VSS bottom
stopp TOPP VCMI P1E VSS top
ssump TOPP SUMN P2E VSS top
csp TOPP BOTTOMP 0.4p
cip SUMN OUTP 2.5p
cloadp OUTP VSS 0.3p
* side N: bottom-plate sampling of INN, DAC, top plate and summing node
sinn INN BOTTOMN P1 VSS bottom
srefpn VREFP BOTTOMN P2DB VSS bottom
srefnn VREFN BOTTOMN P2D VSS bottom
stopn TOPN VCMI P1E VSS top
ssumn TOPN SUMP P2E VSS top
csn TOPN BOTTOMN 0.4p
cin SUMP OUTN 2.5p
cloadn OUTN VSS 0.3p
* CMFB within the supply
ecmfb CMG VSS vol='max(0, min(vdd, v(REPLICA) + cmfb_gain*((v(OUTP) + v(OUTN))/2 - v(VCM))))'
* Load the ports that go nowhere inside, as single_pole.spice does against an ngspice 45 crash on the bench's .ic
rportx2p X2P VSS 1g
rportx2n X2N VSS 1g
rportp1_b P1_B VSS 1g
rportp2 P2 VSS 1g
rportp2_b P2_B VSS 1g
rportp2d_b P2D_B VSS 1g
rportp2db_b P2DB_B VSS 1g
rportp1z P1Z VSS 1g
rportp1z_b P1Z_B VSS 1g
.ends dsm_integrator1
