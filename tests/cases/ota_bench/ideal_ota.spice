* Ideal stand-in for dsm_ota, to check the OTA bench against hand figures
* Differential gain gm*ro = 1000 that saturates as tanh with 1 mV at the input, output pole ro*C with
* the bench load, a second pole of 1 GHz, outputs resting at 0.8 V, CMFB moving both outputs down,
* a REPLICA output at the CMFB level that centres the outputs, and 300 uA from VDDA at 1.8 V.
* Set an input offset by a later global .param ota_offset, which a .param inside the subcircuit would shadow.
.param ota_offset=0
.subckt dsm_ota INP INN OUTP OUTN CMFB REPLICA IBIAS VDDA VSS
.param gm=1m ro=1meg vsat=1m pole=1g
bshape shaped VSS v='vsat*tanh((v(INP, INN) - ota_offset)/vsat)'
rpole shaped delayed 1k
cpole delayed VSS {1/(2*3.14159265358979*pole*1k)}
gp VSS OUTP delayed VSS {gm/2}
gn OUTN VSS delayed VSS {gm/2}
rp OUTP rest {ro}
rn OUTN rest {ro}
vrest rest VSS 0.8
gcp OUTP VSS CMFB VSS 1u
gcn OUTN VSS CMFB VSS 1u
vcmfbrest cmfbrest VSS 0.7
rreplica REPLICA cmfbrest 1k
gcrp VSS OUTP cmfbrest VSS 1u
gcrn VSS OUTN cmfbrest VSS 1u
rsupply VDDA VSS 6k
ribias IBIAS VSS 75k
.ends dsm_ota
